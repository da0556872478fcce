* Bench reference levels

* Each level comes through 1 kohm and is decoupled by 10 pF, as a tester
* board would give it. In a transient it rises with the supplies.
.subckt reference_level out avss level=1.2 tramp=100n
vlevel raw avss dc {level} pwl(0 0 {tramp} {level})
xrsrc raw out avss rppd w=1u l=3.58u
xcdec out avss cap_cmim w=81.6u l=81.6u
.ends reference_level

* Bench logic step through 50 ohm with a 1 ns edge
.subckt bench_step out avss vhigh=1.2 tstep=100n
vstep raw avss pwl(0 0 {tstep} 0 {tstep+1n} {vhigh})
xrsrc raw out avss rsil w=1u l=5.86u
.ends bench_step

* Tester level for the bank
* A buffered level on the tester board reaches the row through about 10 ohm
* of output resistance and bond wire. The row's own decoupling is part of the
* bank. In a transient the level rises with the supplies.
.subckt tester_level out avss level=1.2 tramp=100n
vlevel raw avss dc {level} pwl(0 0 {tramp} {level})
xrsrc raw out avss rsil w=5u l=5.86u
.ends tester_level
