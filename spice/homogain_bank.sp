* homogain column bank

.include bank_bias.sp
.include homogain_column.sp

* One piece of a line along the row
* The resistance is the metal's maximum sheet resistance at 25 C, raised to
* the simulator's 27 C nominal, with the metal's temperature coefficient, so
* the worst drop comes hot at every corner (SG13G2 Process Specification,
* section 2.13). The capacitance of the piece sits at its far end.
.subckt row_segment near far avss rsh=14.5m tc=3.8e-3 width=40u length=640u cpu=0.5f
xr near far Rparasitic R={rsh*(1 + tc*(27 - 25))*length/width} TC1={tc}
xc far avss cparasitic c={cpu*length*1e6}
.ends row_segment

* A line along the row
* Nodes sit at the explicit columns and the lumped points: near (0.5 pitch
* from the near end), g1 (16.5), m1 (144), m2 (368), g16 (495), dark (510.5)
* and far (511.5).
.subckt row_line n0 near g1 m1 m2 g16 dark far avss rsh=21m tc=3.7e-3 width=10u cpu=0.2f pitch=20u
x1 n0 near avss row_segment rsh={rsh} tc={tc} width={width} length={0.5*pitch} cpu={cpu}
x2 near g1 avss row_segment rsh={rsh} tc={tc} width={width} length={16*pitch} cpu={cpu}
x3 g1 m1 avss row_segment rsh={rsh} tc={tc} width={width} length={127.5*pitch} cpu={cpu}
x4 m1 m2 avss row_segment rsh={rsh} tc={tc} width={width} length={224*pitch} cpu={cpu}
x5 m2 g16 avss row_segment rsh={rsh} tc={tc} width={width} length={127*pitch} cpu={cpu}
x6 g16 dark avss row_segment rsh={rsh} tc={tc} width={width} length={15.5*pitch} cpu={cpu}
x7 dark far avss row_segment rsh={rsh} tc={tc} width={width} length={pitch} cpu={cpu}
.ends row_line

* The bank of the testbenches
* 512 columns at a 20 um pitch in 16 groups of 32. bank_bias sits at the
* row's near end beside column 1, where the supplies, the tester's levels and
* the sequencer's phases come in. Column 1 (near), column 511 (dark) and
* column 512 (far) are explicit, each with its own pixel and next stage, and
* their supply taps carry 0 V probes. Every other column is lumped with its
* pixel and next stage at one of four points:
*   g1   columns 2 to 32, on group 1's rail halfway from its tap to column 1
*   m1   groups 2 to 8 with their group biases, at the tap of group 5
*   m2   groups 9 to 15 with their group biases, at the tap of group 12
*   g16  columns 481 to 510, on group 16's rail halfway from its tap to column 511
* So the rail between a group's tap and its explicit columns carries the
* whole group's current, which overstates their drop from the tap by about
* 0.2 mV. The lumped points bring out VOUT and SN only so that an AC
* testbench can give their summing nodes a DC path. The testbench includes
* the kit's standard-cell netlist (the row drivers), the bench pixel and next
* stage, and benches/models/lumped_columns.sp.
.subckt homogain_bank avdd avss dvdd vref vta vtb ph_rst ph_col ph_ta ph_tb gain1 gain0 fd fd_dark
+ pixel_supply
+ col_near vout_near sn_near col_dark vout_dark sn_dark col_far vout_far sn_far
+ vout_g1 sn_g1 vout_m1 sn_m1 vout_m2 sn_m2 vout_g16 sn_g16

* Line widths and their capacitance per um
* AVDD and AVSS: TopMetal2, 40 um, 14.5 mohm/sq at most, 3800 ppm/K, 0.5 fF/um
* group rails: TopMetal1, 20 um under the row's rails, 21 mohm/sq, 3700 ppm/K, 0.3 fF/um
* DVDD, VREF, VTA, VTB: TopMetal1, 10 um, 0.2 fF/um
* phases: Metal3, 4 um, 103 mohm/sq at most, 3500 ppm/K, 0.2 fF/um
* group current lines: Metal3, 0.5 um, 0.08 fF/um
* The gain lines carry no ladder. They are static between rows and drive
* only gates, so no current flows along them.
.param pitch=20u
.param rsh_tm2=14.5m tc_tm2=3.8e-3 rsh_tm1=21m tc_tm1=3.7e-3 rsh_mx=103m tc_mx=3.5e-3

* bias generator and row drivers at the near end
xbias avdd_bias avss i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 i16 bank_bias
vbias_avdd avdd avdd_bias dc 0
xdrv_rst rst_0 ph_rst dvdd avss sg13g2_buf_16
xdrv_col col_0 ph_col dvdd avss sg13g2_buf_16
xdrv_ta ta_0 ph_ta dvdd avss sg13g2_buf_16
xdrv_tb tb_0 ph_tb dvdd avss sg13g2_buf_16

* row rails: near end, tap of group 1, m1, m2, tap of group 16
xavdd1 avdd avdd_t1 avss row_segment rsh={rsh_tm2} tc={tc_tm2} width=40u length={16*pitch} cpu=0.5f
xavdd2 avdd_t1 avdd_m1 avss row_segment rsh={rsh_tm2} tc={tc_tm2} width=40u length={128*pitch} cpu=0.5f
xavdd3 avdd_m1 avdd_m2 avss row_segment rsh={rsh_tm2} tc={tc_tm2} width=40u length={224*pitch} cpu=0.5f
xavdd4 avdd_m2 avdd_t16 avss row_segment rsh={rsh_tm2} tc={tc_tm2} width=40u length={128*pitch} cpu=0.5f
xavss1 avss avss_t1 avss row_segment rsh={rsh_tm2} tc={tc_tm2} width=40u length={16*pitch} cpu=0
xavss2 avss_t1 avss_m1 avss row_segment rsh={rsh_tm2} tc={tc_tm2} width=40u length={128*pitch} cpu=0
xavss3 avss_m1 avss_m2 avss row_segment rsh={rsh_tm2} tc={tc_tm2} width=40u length={224*pitch} cpu=0
xavss4 avss_m2 avss_t16 avss row_segment rsh={rsh_tm2} tc={tc_tm2} width=40u length={128*pitch} cpu=0

* group 1's rails from its tap to column 1
xg1dd1 avdd_t1 avdd_g1 avss row_segment rsh={rsh_tm1} tc={tc_tm1} width=20u length={7.5*pitch} cpu=0.3f
xg1dd2 avdd_g1 avdd_near avss row_segment rsh={rsh_tm1} tc={tc_tm1} width=20u length={8*pitch} cpu=0.3f
xg1ss1 avss_t1 avss_g1 avss row_segment rsh={rsh_tm1} tc={tc_tm1} width=20u length={7.5*pitch} cpu=0
xg1ss2 avss_g1 avss_near avss row_segment rsh={rsh_tm1} tc={tc_tm1} width=20u length={8*pitch} cpu=0

* group 16's rails from its tap to column 512
xg16dd1 avdd_t16 avdd_g16 avss row_segment rsh={rsh_tm1} tc={tc_tm1} width=20u length={7*pitch} cpu=0.3f
xg16dd2 avdd_g16 avdd_dark avss row_segment rsh={rsh_tm1} tc={tc_tm1} width=20u length={7.5*pitch} cpu=0.3f
xg16dd3 avdd_dark avdd_far avss row_segment rsh={rsh_tm1} tc={tc_tm1} width=20u length={pitch} cpu=0.3f
xg16ss1 avss_t16 avss_g16 avss row_segment rsh={rsh_tm1} tc={tc_tm1} width=20u length={7*pitch} cpu=0
xg16ss2 avss_g16 avss_dark avss row_segment rsh={rsh_tm1} tc={tc_tm1} width=20u length={7.5*pitch} cpu=0
xg16ss3 avss_dark avss_far avss row_segment rsh={rsh_tm1} tc={tc_tm1} width=20u length={pitch} cpu=0

* lines along the row
* The phase lines are 4 um wide. On 1 um lines, about 1 kohm and 9 pF with
* the drivers' inputs, the far S_RST opened 6 ns after the near one, in the
* middle of the rail bounce from the columns between them.
xldvdd dvdd dvdd_near dvdd_g1 dvdd_m1 dvdd_m2 dvdd_g16 dvdd_dark dvdd_far avss row_line
xlvref vref vref_near vref_g1 vref_m1 vref_m2 vref_g16 vref_dark vref_far avss row_line
xlvta vta vta_near vta_g1 vta_m1 vta_m2 vta_g16 vta_dark vta_far avss row_line
xlvtb vtb vtb_near vtb_g1 vtb_m1 vtb_m2 vtb_g16 vtb_dark vtb_far avss row_line
xlrst rst_0 rst_near rst_g1 rst_m1 rst_m2 rst_g16 rst_dark rst_far avss row_line
+ rsh={rsh_mx} tc={tc_mx} width=4u cpu=0.2f
xlcol col_0 pcol_near pcol_g1 pcol_m1 pcol_m2 pcol_g16 pcol_dark pcol_far avss row_line
+ rsh={rsh_mx} tc={tc_mx} width=4u cpu=0.2f
xlta ta_0 ta_near ta_g1 ta_m1 ta_m2 ta_g16 ta_dark ta_far avss row_line
+ rsh={rsh_mx} tc={tc_mx} width=4u cpu=0.2f
xltb tb_0 tb_near tb_g1 tb_m1 tb_m2 tb_g16 tb_dark tb_far avss row_line
+ rsh={rsh_mx} tc={tc_mx} width=4u cpu=0.2f

* decouple the reference and the test levels
* VREF carries 4 units of 16.5 pF in every group (1.05 nF in the row), VTA
* and VTB one unit each (264 pF), placed at the lumped points in proportion
* to the groups that each stands for.
xdvref_g1 vref_g1 avss cap_cmim w=103u l=103u m=4
xdvref_m1 vref_m1 avss cap_cmim w=103u l=103u m=28
xdvref_m2 vref_m2 avss cap_cmim w=103u l=103u m=28
xdvref_g16 vref_g16 avss cap_cmim w=103u l=103u m=4
xdvta_g1 vta_g1 avss cap_cmim w=103u l=103u
xdvta_m1 vta_m1 avss cap_cmim w=103u l=103u m=7
xdvta_m2 vta_m2 avss cap_cmim w=103u l=103u m=7
xdvta_g16 vta_g16 avss cap_cmim w=103u l=103u
xdvtb_g1 vtb_g1 avss cap_cmim w=103u l=103u
xdvtb_m1 vtb_m1 avss cap_cmim w=103u l=103u m=7
xdvtb_m2 vtb_m2 avss cap_cmim w=103u l=103u m=7
xdvtb_g16 vtb_g16 avss cap_cmim w=103u l=103u

* group current lines
* The resistance of a current line sets no current. Lines 2 to 8 and 9 to 15
* run in parallel to their lumped points.
xli1 i1 iref_g1 avss row_segment rsh={rsh_mx} tc={tc_mx} width=0.5u length={16*pitch} cpu=0.08f
xli2 i2 iref_m1 avss row_segment rsh={rsh_mx} tc={tc_mx} width=0.5u length={144*pitch} cpu=0.08f
xli3 i3 iref_m1 avss row_segment rsh={rsh_mx} tc={tc_mx} width=0.5u length={144*pitch} cpu=0.08f
xli4 i4 iref_m1 avss row_segment rsh={rsh_mx} tc={tc_mx} width=0.5u length={144*pitch} cpu=0.08f
xli5 i5 iref_m1 avss row_segment rsh={rsh_mx} tc={tc_mx} width=0.5u length={144*pitch} cpu=0.08f
xli6 i6 iref_m1 avss row_segment rsh={rsh_mx} tc={tc_mx} width=0.5u length={144*pitch} cpu=0.08f
xli7 i7 iref_m1 avss row_segment rsh={rsh_mx} tc={tc_mx} width=0.5u length={144*pitch} cpu=0.08f
xli8 i8 iref_m1 avss row_segment rsh={rsh_mx} tc={tc_mx} width=0.5u length={144*pitch} cpu=0.08f
xli9 i9 iref_m2 avss row_segment rsh={rsh_mx} tc={tc_mx} width=0.5u length={368*pitch} cpu=0.08f
xli10 i10 iref_m2 avss row_segment rsh={rsh_mx} tc={tc_mx} width=0.5u length={368*pitch} cpu=0.08f
xli11 i11 iref_m2 avss row_segment rsh={rsh_mx} tc={tc_mx} width=0.5u length={368*pitch} cpu=0.08f
xli12 i12 iref_m2 avss row_segment rsh={rsh_mx} tc={tc_mx} width=0.5u length={368*pitch} cpu=0.08f
xli13 i13 iref_m2 avss row_segment rsh={rsh_mx} tc={tc_mx} width=0.5u length={368*pitch} cpu=0.08f
xli14 i14 iref_m2 avss row_segment rsh={rsh_mx} tc={tc_mx} width=0.5u length={368*pitch} cpu=0.08f
xli15 i15 iref_m2 avss row_segment rsh={rsh_mx} tc={tc_mx} width=0.5u length={368*pitch} cpu=0.08f
xli16 i16 iref_g16 avss row_segment rsh={rsh_mx} tc={tc_mx} width=0.5u length={496*pitch} cpu=0.08f

* group biases, each on its own group's rails at the tap
vg1_avdd avdd_t1 avdd_gb1 dc 0
xgb1 avdd_gb1 avss_t1 vref_g1 iref_g1 vbn1 vbp1 vcn1 vcp1 vrn1 vrp1 group_bias
xgb16 avdd_t16 avss_t16 vref_g16 iref_g16 vbn16 vbp16 vcn16 vcp16 vrn16 vrp16 group_bias
xgbm1 avdd_m1 avss_m1 vref_m1 iref_m1 vbnm1 vbpm1 vcnm1 vcpm1 vrnm1 vrpm1 group_bias_lumped columns=7
xgbm2 avdd_m2 avss_m2 vref_m2 iref_m2 vbnm2 vbpm2 vcnm2 vcpm2 vrnm2 vrpm2 group_bias_lumped columns=7

* explicit columns, each behind its supply taps
vnear_avdd avdd_near avdd_cnear dc 0
vnear_avss avss_cnear avss_near dc 0
xnear avdd_cnear avss_cnear dvdd_near col_near vref_near vta_near vtb_near rst_near pcol_near
+ ta_near tb_near gain1 gain0 vout_near sn_near vbn1 vbp1 vcn1 vcp1 vrn1 vrp1 homogain_column
xpix_near fd pix_near col_near pixel_supply avss pixel
xnext_near vout_near avss next_stage

vdark_avdd avdd_dark avdd_cdark dc 0
vdark_avss avss_cdark avss_dark dc 0
xdark avdd_cdark avss_cdark dvdd_dark col_dark vref_dark vta_dark vtb_dark rst_dark pcol_dark
+ ta_dark tb_dark gain1 gain0 vout_dark sn_dark vbn16 vbp16 vcn16 vcp16 vrn16 vrp16 homogain_column
xpix_dark fd_dark pix_dark col_dark pixel_supply avss pixel
xnext_dark vout_dark avss next_stage

vfar_avdd avdd_far avdd_cfar dc 0
vfar_avss avss_cfar avss_far dc 0
xfar avdd_cfar avss_cfar dvdd_far col_far vref_far vta_far vtb_far rst_far pcol_far
+ ta_far tb_far gain1 gain0 vout_far sn_far vbn16 vbp16 vcn16 vcp16 vrn16 vrp16 homogain_column
xpix_far fd pix_far col_far pixel_supply avss pixel
xnext_far vout_far avss next_stage

* lumped columns
xg1 avdd_g1 avss_g1 dvdd_g1 col_g1 vref_g1 vta_g1 vtb_g1 rst_g1 pcol_g1 ta_g1 tb_g1 gain1 gain0
+ vout_g1 sn_g1 vbn1 vbp1 vcn1 vcp1 vrn1 vrp1 homogain_column_lumped columns=31
xpix_g1 fd pix_g1 col_g1 pixel_supply avss pixel_lumped columns=31
xnext_g1 vout_g1 avss next_stage_lumped columns=31

xm1 avdd_m1 avss_m1 dvdd_m1 col_m1 vref_m1 vta_m1 vtb_m1 rst_m1 pcol_m1 ta_m1 tb_m1 gain1 gain0
+ vout_m1 sn_m1 vbnm1 vbpm1 vcnm1 vcpm1 vrnm1 vrpm1 homogain_column_lumped columns=224
xpix_m1 fd pix_m1 col_m1 pixel_supply avss pixel_lumped columns=224
xnext_m1 vout_m1 avss next_stage_lumped columns=224

xm2 avdd_m2 avss_m2 dvdd_m2 col_m2 vref_m2 vta_m2 vtb_m2 rst_m2 pcol_m2 ta_m2 tb_m2 gain1 gain0
+ vout_m2 sn_m2 vbnm2 vbpm2 vcnm2 vcpm2 vrnm2 vrpm2 homogain_column_lumped columns=224
xpix_m2 fd pix_m2 col_m2 pixel_supply avss pixel_lumped columns=224
xnext_m2 vout_m2 avss next_stage_lumped columns=224

xg16 avdd_g16 avss_g16 dvdd_g16 col_g16 vref_g16 vta_g16 vtb_g16 rst_g16 pcol_g16 ta_g16 tb_g16
+ gain1 gain0 vout_g16 sn_g16 vbn16 vbp16 vcn16 vcp16 vrn16 vrp16 homogain_column_lumped columns=30
xpix_g16 fd pix_g16 col_g16 pixel_supply avss pixel_lumped columns=30
xnext_g16 vout_g16 avss next_stage_lumped columns=30
.ends homogain_bank
