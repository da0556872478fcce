* Operating-point pins of the CDS stage's logic

* Each node is tied by 100 ohm to the rail that it holds in the selected gain
* and phase, and by 1e15 ohm to the other rail, and both resistors are open
* in AC and noise (ac=). At the solution every pinned node sits at its rail,
* so the pins carry no current and change no figure. They only keep gmin
* stepping from pulling the weak CFB delay chain and the gain latches off
* their states. gain is 1, 2, 4 or 8, and reset_phase 0 or 1.
.subckt cds_op_pins g1 g1_b g0 g0_b rst_d1 rst_d2 rst_d3 ref_x phi_ref_b phi_ref out_x phi_out avdd avss
+ gain=4 reset_phase=0
.param bit1={gain >= 4 ? 1 : 0} bit0={gain == 2 || gain == 8 ? 1 : 0} amp={reset_phase ? 0 : 1}

* gain latches
rg1h g1 avdd {bit1 ? 100 : 1e15} ac=1e15 noisy=0
rg1l g1 avss {bit1 ? 1e15 : 100} ac=1e15 noisy=0
rg1bh g1_b avdd {bit1 ? 1e15 : 100} ac=1e15 noisy=0
rg1bl g1_b avss {bit1 ? 100 : 1e15} ac=1e15 noisy=0
rg0h g0 avdd {bit0 ? 100 : 1e15} ac=1e15 noisy=0
rg0l g0 avss {bit0 ? 1e15 : 100} ac=1e15 noisy=0
rg0bh g0_b avdd {bit0 ? 1e15 : 100} ac=1e15 noisy=0
rg0bl g0_b avss {bit0 ? 100 : 1e15} ac=1e15 noisy=0

* CFB phase logic, high in the amplify phase
rd1h rst_d1 avdd {amp ? 100 : 1e15} ac=1e15 noisy=0
rd1l rst_d1 avss {amp ? 1e15 : 100} ac=1e15 noisy=0
rd3h rst_d3 avdd {amp ? 100 : 1e15} ac=1e15 noisy=0
rd3l rst_d3 avss {amp ? 1e15 : 100} ac=1e15 noisy=0
rrbh phi_ref_b avdd {amp ? 100 : 1e15} ac=1e15 noisy=0
rrbl phi_ref_b avss {amp ? 1e15 : 100} ac=1e15 noisy=0
rouh phi_out avdd {amp ? 100 : 1e15} ac=1e15 noisy=0
roul phi_out avss {amp ? 1e15 : 100} ac=1e15 noisy=0

* CFB phase logic, low in the amplify phase
rd2h rst_d2 avdd {amp ? 1e15 : 100} ac=1e15 noisy=0
rd2l rst_d2 avss {amp ? 100 : 1e15} ac=1e15 noisy=0
rrxh ref_x avdd {amp ? 1e15 : 100} ac=1e15 noisy=0
rrxl ref_x avss {amp ? 100 : 1e15} ac=1e15 noisy=0
rrfh phi_ref avdd {amp ? 1e15 : 100} ac=1e15 noisy=0
rrfl phi_ref avss {amp ? 100 : 1e15} ac=1e15 noisy=0
roxh out_x avdd {amp ? 1e15 : 100} ac=1e15 noisy=0
roxl out_x avss {amp ? 100 : 1e15} ac=1e15 noisy=0
.ends cds_op_pins
