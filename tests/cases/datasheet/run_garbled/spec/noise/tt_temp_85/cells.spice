* The cells of bench ramp
* ota_branch, extracted by Magic
.subckt ota_branch inp inn out avdd avss
X0 out inp avss avss sg13_hv_nmos w=10u l=0.5u
.ends
* booster_n, extracted by Magic
.subckt booster_n inn inp out avdd avss
X0 out inp avss avss sg13_hv_nmos w=10u l=0.5u
.ends
* booster_p, extracted by Magic
.subckt booster_p inn inp out avdd avss
X0 out inp avss avss sg13_hv_nmos w=10u l=0.5u
.ends
* bias
.subckt bias avdd avss vbn
xm1 vbn vbn avss avss sg13_hv_nmos w=1u l=1u
.ends bias
* CDS stage
.subckt cds_stage col sn vout avdd avss
xcs col sn cap_cmim w=10u l=10u
.ends cds_stage
