* Gain-boosted telescopic OTA

* NMOS-cascode booster, PMOS-input folded cascode
* inn senses XN2, inp takes VRN and out drives GN2.
.subckt booster_n inn inp out avdd avss vbp vbn vcn
* split the tail current in the input pair
xmt  tail vbp  avdd avdd sg13_hv_pmos w=11u l=2u ng=2    ; 6 uA, VBP unit density
xma  fa   inn  tail tail sg13_hv_pmos w=10u l=1u ng=2    ; 3 uA, moderate inversion for gm
xmb  fb   inp  tail tail sg13_hv_pmos w=10u l=1u ng=2

* fold into the cascoded sinks
xsa  fa   vbn  avss avss sg13_hv_nmos w=6u l=2u ng=1     ; 6 uA, VBN unit density
xsb  fb   vbn  avss avss sg13_hv_nmos w=6u l=2u ng=1
xca  out  vcn  fa   avss sg13_hv_nmos w=6u l=0.5u ng=1   ; M3 density, so fa sits at VRN
xcb  ld   vcn  fb   avss sg13_hv_nmos w=6u l=0.5u ng=1

* mirror the far side onto the output
xla  out  ld   avdd avdd sg13_hv_pmos w=4u l=2u ng=1     ; 3 uA
xlb  ld   ld   avdd avdd sg13_hv_pmos w=4u l=2u ng=1

* compensate below half the OTA's mirror pole
xcc  out  avss cap_cmim w=8u l=8u                         ; about 100 fF
.ends booster_n

* PMOS-cascode booster, NMOS-input folded cascode
* inn senses XP2, inp takes VRP and out drives GP2.
.subckt booster_p inn inp out avdd avss vbn vbp vcp
* split the tail current in the input pair
xmt  tail vbn  avss avss sg13_hv_nmos w=6u l=2u ng=1     ; 6 uA, VBN unit density
xma  fa   inn  tail avss sg13_hv_nmos w=10u l=1u ng=2    ; 3 uA
xmb  fb   inp  tail avss sg13_hv_nmos w=10u l=1u ng=2

* fold into the cascoded sources
xsa  fa   vbp  avdd avdd sg13_hv_pmos w=11u l=2u ng=2    ; 6 uA, VBP unit density
xsb  fb   vbp  avdd avdd sg13_hv_pmos w=11u l=2u ng=2
xca  out  vcp  fa   avdd sg13_hv_pmos w=24u l=0.5u ng=4  ; quarter of M5 density, so fa stays below VRP
xcb  ld   vcp  fb   avdd sg13_hv_pmos w=24u l=0.5u ng=4

* mirror the far side onto the output
xla  out  ld   avss avss sg13_hv_nmos w=4u l=2u ng=1     ; 3 uA
xlb  ld   ld   avss avss sg13_hv_nmos w=4u l=2u ng=1

* compensate below half the OTA's mirror pole
xcc  out  avss cap_cmim w=8u l=8u                         ; about 100 fF
.ends booster_p

* Telescopic main branch
* It is a subcircuit of its own so that a testbench can open either booster loop.
.subckt ota_branch inp inn out avdd avss gn2 xn2 gp2 xp2 vbn vcn vcp
xm0  cs   vbn  avss avss sg13_hv_nmos w=40u l=2u ng=4    ; 40 uA tail, VBN unit density
xm1  xn1  inp  cs   avss sg13_hv_nmos w=60u l=0.5u ng=6  ; gm above 300 uS at 20 uA, short for a small Cin
xm2  xn2  inn  cs   avss sg13_hv_nmos w=60u l=0.5u ng=6
xm3  mir  vcn  xn1  avss sg13_hv_nmos w=40u l=0.5u ng=4  ; wide for a low saturation voltage at VOUT = 1.2 V
xm4  out  gn2  xn2  avss sg13_hv_nmos w=40u l=0.5u ng=4
xm5  mir  vcp  xp1  avdd sg13_hv_pmos w=40u l=0.5u ng=4  ; wide for a low saturation voltage at VOUT = 2.4 V
xm6  out  gp2  xp2  avdd sg13_hv_pmos w=40u l=0.5u ng=4
xm7  xp1  mir  avdd avdd sg13_hv_pmos w=40u l=1u ng=4    ; Vsg above 0.45 V at fast and hot, Vds only the VRP shift
xm8  xp2  mir  avdd avdd sg13_hv_pmos w=40u l=1u ng=4
.ends ota_branch

* OTA with both boosters
* The three cells are drawn and extracted on their own. This wrapper joins
* them and keeps the estimated loads of the wires between them.
.subckt ota inp inn out avdd avss vbn vbp vcn vcp vrn vrp
xbranch inp inn out avdd avss gn2 xn2 gp2 xp2 vbn vcn vcp ota_branch
xbn  xn2 vrn gn2 avdd avss vbp vbn vcn booster_n
xbp  xp2 vrp gp2 avdd avss vbn vbp vcp booster_p

* add the wire loads between the cells
* Each booster sits beside the main branch's edge, so its sense and drive
* lines run about 20 um of Metal2, 3 fF each.
xwxn2 xn2 avss cparasitic c=3f
xwgn2 gn2 avss cparasitic c=3f
xwxp2 xp2 avss cparasitic c=3f
xwgp2 gp2 avss cparasitic c=3f
.ends ota
