* run at tt, 3.3 v, 85 c
.include cells.spice
.subckt reference_level out avss level=1.2
vlevel out avss dc {level}
.ends reference_level
.subckt ota inp inn out avdd avss vbn
xbranch inp inn out avdd avss vbn ota_branch
.ends ota
.subckt bias avdd avss vbn
xm1 vbn vbn avss avss sg13_hv_nmos w=1u l=1u
.ends bias
xbias avdd 0 vbn bias
xota vref inn out avdd 0 vbn ota
.end
