* toy loop of a two-stage transconductor with a capacitive feedback divider

* first stage, inverting, pole at 10 MHz
g1 n1 0 loop_p 0 1m
r1 n1 0 1k
c1 n1 0 16p

* second stage with its output resistance, load and next stage
g2 0 out n1 0 300u
ro out 0 33.3meg
cl out 0 1p
rload out load 500
cload load 0 1p

* feedback divider and reset switch, open in the amplify phase
cf out loop_n 250f
cs loop_n 0 1p
rsw out loop_n 1e12
cg loop_p 0 100f

* loop probe between the divider and the first stage's input
vloop loop_p loop_n dc 0 ac 1
iloop 0 loop_p dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* amplify phase
ac dec 50 1 10g
wrdata loop_amplify_v.dat v(loop_p) i(vloop)
alter vloop acmag=0
alter iloop acmag=1
ac dec 50 1 10g
wrdata loop_amplify_i.dat v(loop_p) i(vloop)

* reset phase with the switch closed
alter rsw r=2k
alter vloop acmag=1
alter iloop acmag=0
ac dec 50 1 10g
wrdata loop_reset_v.dat v(loop_p) i(vloop)
alter vloop acmag=0
alter iloop acmag=1
ac dec 50 1 10g
wrdata loop_reset_i.dat v(loop_p) i(vloop)

* amplify phase at gain 1, Cf four times larger
alter cf c=1p
alter rsw r=1e12
alter vloop acmag=1
alter iloop acmag=0
ac dec 50 1 10g
wrdata loop_amplify_g1_v.dat v(loop_p) i(vloop)
alter vloop acmag=0
alter iloop acmag=1
ac dec 50 1 10g
wrdata loop_amplify_g1_i.dat v(loop_p) i(vloop)

* reset phase at gain 1
alter rsw r=2k
alter vloop acmag=1
alter iloop acmag=0
ac dec 50 1 10g
wrdata loop_reset_g1_v.dat v(loop_p) i(vloop)
alter vloop acmag=0
alter iloop acmag=1
ac dec 50 1 10g
wrdata loop_reset_g1_i.dat v(loop_p) i(vloop)
.endc
.end
