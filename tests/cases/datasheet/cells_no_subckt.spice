* The cells of bench ramp
* ota_branch, extracted by Magic
X0 out inp avss avss sg13_hv_nmos w=10u l=0.5u
* bias
.subckt bias avdd avss vbn
.ends bias
