* Bench gain pins

* The two gain bits come from the bench as static DVDD levels through 50 ohm,
* as the sequencer's outputs would hold them between rows. gain is 1, 2, 4
* or 8 (code gain1 gain0 = 00, 01, 10, 11). Any other gain drives the pins
* to -60 V, so the run fails at once. The deck must define vdig.
.subckt gain_pins gain1 gain0 avss gain=4
.param code={gain == 8 ? 3 : gain == 4 ? 2 : gain == 2 ? 1 : gain == 1 ? 0 : -100}
vgain1 raw1 avss dc {floor(code/2)*vdig}
vgain0 raw0 avss dc {(code - 2*floor(code/2))*vdig}
xr1 raw1 gain1 avss rsil w=1u l=5.86u
xr0 raw0 gain0 avss rsil w=1u l=5.86u
.ends gain_pins

* Bench gain pins that change once, between two rows
* The code moves from gain to next over 1 ns at tchange, as the sequencer's
* registered outputs move in the idle clock before a row. next = 0 keeps gain.
.subckt gain_pins_change gain1 gain0 avss gain=4 next=0 tchange=1
.param later={next == 0 ? gain : next}
.param code={gain == 8 ? 3 : gain == 4 ? 2 : gain == 2 ? 1 : gain == 1 ? 0 : -100}
.param next_code={later == 8 ? 3 : later == 4 ? 2 : later == 2 ? 1 : later == 1 ? 0 : -100}
.param bit1={floor(code/2)*vdig} bit0={(code - 2*floor(code/2))*vdig}
.param next1={floor(next_code/2)*vdig} next0={(next_code - 2*floor(next_code/2))*vdig}
vgain1 raw1 avss pwl(0 {bit1} {tchange} {bit1} {tchange + 1n} {next1})
vgain0 raw0 avss pwl(0 {bit0} {tchange} {bit0} {tchange + 1n} {next0})
xr1 raw1 gain1 avss rsil w=1u l=5.86u
xr0 raw0 gain0 avss rsil w=1u l=5.86u
.ends gain_pins_change
