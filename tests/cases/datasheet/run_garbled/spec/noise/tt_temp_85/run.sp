* run at tt, 3.3 v, 85 c
.include cells.spice
.subckt reference_level out avss level=1.2
vlevel out avss dc {level}
.ends reference_level
xota vref inn out avdd 0 vbn ota_branch
.end
