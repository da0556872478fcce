* Bank bias and its group regenerators

* The row of 512 columns is biased in 16 groups of 32. bank_bias sends one
* cascoded 22 uA current to each group on a line of its own, and each group's
* group_bias turns it back into the six bias voltages on the group's own rails.
* The group's rails meet the row's rails at one tap in the group's middle, so
* every column of a group sits within a fraction of a millivolt of the rail
* that its bias is referred to, whatever the row's rails drop along the row.
.subckt bank_bias avdd avss i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 i16
* set the unit current in a K = 4 beta multiplier, as in the channel's bias
xpa  vbp  vbp  avdd avdd sg13_hv_pmos w=10u l=2u ng=2    ; VBP unit density, 0.55 uA/um
xpb  nd   vbp  avdd avdd sg13_hv_pmos w=10u l=2u ng=2
xna  nd   nd   avss avss sg13_hv_nmos w=40u l=1u ng=4    ; near weak inversion, so I R is close to PTAT
xnb  vbp  nd   rs   avss sg13_hv_nmos w=160u l=1u ng=16
xrb  rs   avss avss rsil w=0.5u l=54u b=12                ; about 9.6 kohm, 5.5 uA

* start the core
* The pull-up runs whenever the supply is up, and xs3 holds st low once nd conducts.
xs2  st   avss avdd avdd sg13_hv_pmos w=0.3u l=80u        ; 0.4 uA pull-up
xs3  st   nd   avss avss sg13_hv_nmos w=8u l=1u
xs1  vbp  st   nd   avss sg13_hv_nmos w=1u l=1u           ; kicks current into the core

* copy four unit currents out of the core
* The 16 outputs' gates hold about 6 pF, which would slow the core's own
* VBP, so they hang on a gate line of their own. The PMOS copy sits at the
* drain voltage of the channel's own VBN copy, and the long NMOS mirror
* keeps its Vds error small.
xpm  nm   vbp  avdd avdd sg13_hv_pmos w=40u l=2u ng=8     ; 22 uA
xndm nm   nm   avss avss sg13_hv_nmos w=44u l=4u ng=4     ; VBN unit density
xnm  vbo  nm   avss avss sg13_hv_nmos w=44u l=4u ng=4

* feed the outputs' gate line from a low-voltage cascode diode
* The diode keeps the same drain voltage as each output, so the line current
* copies the 22 uA without the outputs' Vds error.
xpoc vbo  vcb  po   avdd sg13_hv_pmos w=40u l=0.5u ng=8
xpo  po   vbo  avdd avdd sg13_hv_pmos w=40u l=2u ng=8     ; VBP unit density

* bias the cascodes a PTAT shift below AVDD
* The diode has the cascodes' density, so each output device keeps the
* shift, about 0.27 V, across it.
xrc  avdd vsh  avss rsil w=2u l=54u b=65                  ; a quarter of five core resistors, at 22 uA
xpcd vcb  vcb  vsh  avdd sg13_hv_pmos w=40u l=0.5u ng=8
xncd vcb  nm   avss avss sg13_hv_nmos w=44u l=4u ng=4     ; 22 uA

* one cascoded line current for each group
* The cascode holds each output within 0.1 % while the far group's line sits
* up to 0.1 V higher on its own rail.
xo1   o1   vbo  avdd avdd sg13_hv_pmos w=40u l=2u ng=8
xc1   i1   vcb  o1   avdd sg13_hv_pmos w=40u l=0.5u ng=8
xo2   o2   vbo  avdd avdd sg13_hv_pmos w=40u l=2u ng=8
xc2   i2   vcb  o2   avdd sg13_hv_pmos w=40u l=0.5u ng=8
xo3   o3   vbo  avdd avdd sg13_hv_pmos w=40u l=2u ng=8
xc3   i3   vcb  o3   avdd sg13_hv_pmos w=40u l=0.5u ng=8
xo4   o4   vbo  avdd avdd sg13_hv_pmos w=40u l=2u ng=8
xc4   i4   vcb  o4   avdd sg13_hv_pmos w=40u l=0.5u ng=8
xo5   o5   vbo  avdd avdd sg13_hv_pmos w=40u l=2u ng=8
xc5   i5   vcb  o5   avdd sg13_hv_pmos w=40u l=0.5u ng=8
xo6   o6   vbo  avdd avdd sg13_hv_pmos w=40u l=2u ng=8
xc6   i6   vcb  o6   avdd sg13_hv_pmos w=40u l=0.5u ng=8
xo7   o7   vbo  avdd avdd sg13_hv_pmos w=40u l=2u ng=8
xc7   i7   vcb  o7   avdd sg13_hv_pmos w=40u l=0.5u ng=8
xo8   o8   vbo  avdd avdd sg13_hv_pmos w=40u l=2u ng=8
xc8   i8   vcb  o8   avdd sg13_hv_pmos w=40u l=0.5u ng=8
xo9   o9   vbo  avdd avdd sg13_hv_pmos w=40u l=2u ng=8
xc9   i9   vcb  o9   avdd sg13_hv_pmos w=40u l=0.5u ng=8
xo10  o10  vbo  avdd avdd sg13_hv_pmos w=40u l=2u ng=8
xc10  i10  vcb  o10  avdd sg13_hv_pmos w=40u l=0.5u ng=8
xo11  o11  vbo  avdd avdd sg13_hv_pmos w=40u l=2u ng=8
xc11  i11  vcb  o11  avdd sg13_hv_pmos w=40u l=0.5u ng=8
xo12  o12  vbo  avdd avdd sg13_hv_pmos w=40u l=2u ng=8
xc12  i12  vcb  o12  avdd sg13_hv_pmos w=40u l=0.5u ng=8
xo13  o13  vbo  avdd avdd sg13_hv_pmos w=40u l=2u ng=8
xc13  i13  vcb  o13  avdd sg13_hv_pmos w=40u l=0.5u ng=8
xo14  o14  vbo  avdd avdd sg13_hv_pmos w=40u l=2u ng=8
xc14  i14  vcb  o14  avdd sg13_hv_pmos w=40u l=0.5u ng=8
xo15  o15  vbo  avdd avdd sg13_hv_pmos w=40u l=2u ng=8
xc15  i15  vcb  o15  avdd sg13_hv_pmos w=40u l=0.5u ng=8
xo16  o16  vbo  avdd avdd sg13_hv_pmos w=40u l=2u ng=8
xc16  i16  vcb  o16  avdd sg13_hv_pmos w=40u l=0.5u ng=8

* add wire loads
xwnd nd   avss cparasitic c=5f                            ; core gate strap, 25 um
xwrs rs   avss cparasitic c=2f                            ; resistor head to source
xwst st   avss cparasitic c=1f                            ; start-up node, 5 um
xwbo vbo  avss cparasitic c=20f                           ; gate strap along the 16 outputs, 200 um
xwnm nm   avss cparasitic c=5f
xwcb vcb  avss cparasitic c=20f
.ends bank_bias

* Bias of one group of 32 columns
* The line's current sets VBN in a diode on the group's AVSS, and every other
* voltage is built from it on the group's own rails as in the channel's bias,
* at four times its currents. Each line of the group carries the gates of 32
* columns, 5 to 20 pF, and 22 uA brings the group up in about a microsecond.
.subckt group_bias avdd avss vref iref vbn vbp vcn vcp vrn vrp
* take the line's current into the VBN diode
xdn  iref iref avss avss sg13_hv_nmos w=22u l=2u ng=2     ; VBN unit density, 1 uA/um
xrf  iref vbn  avss rsil w=0.5u l=54u b=12                 ; no DC current, keeps line pick-up off VBN

* set VBP on the group's AVDD
xnp  vbp  vbn  avss avss sg13_hv_nmos w=22u l=2u ng=2
xpd  vbp  vbp  avdd avdd sg13_hv_pmos w=40u l=2u ng=8     ; VBP unit density, 0.55 uA/um

* place VRN a PTAT shift above a replica of the pair's common source
* The line's current comes from bank_bias's core, so the shift is a fixed
* multiple of that core's I R, as in the channel's bias.
xpr  vcn  vbp  avdd avdd sg13_hv_pmos w=40u l=2u ng=8
xn3r vcn  vcn  vrn  avss sg13_hv_nmos w=44u l=0.5u ng=4  ; M3 density, so XN1 lands on VRN
xr2  vrn  csr  avss rsil w=2u l=54u b=65                  ; a quarter of five core resistors, shift of about 0.27 V
xn1r avdd vref csr  avss sg13_hv_nmos w=66u l=0.5u ng=8  ; M1 density at 22 uA
xn0r csr  vbn  avss avss sg13_hv_nmos w=44u l=2u ng=4    ; pair replica plus shift current

* place VRP the same shift below AVDD
xr3  avdd vrp  avss rsil w=2u l=54u b=65
xp5r vcp  vcp  vrp  avdd sg13_hv_pmos w=44u l=0.5u ng=4  ; M5 density, so XP1 lands on VRP
xn5s vcp  vbn  avss avss sg13_hv_nmos w=22u l=2u ng=2

* add wire loads
* Each line runs the group's 640 um on Metal3, about 60 fF.
xwcs csr  avss cparasitic c=5f                            ; replica source, 25 um
xwbn vbn  avss cparasitic c=60f
xwbp vbp  avss cparasitic c=60f
xwcn vcn  avss cparasitic c=60f
xwcp vcp  avss cparasitic c=60f
xwrn vrn  avss cparasitic c=60f
xwrp vrp  avss cparasitic c=60f
.ends group_bias
