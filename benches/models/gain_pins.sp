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
