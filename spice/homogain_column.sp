* homogain bank column

.include ota.sp

* One column of the bank: the channel without its bias generator. It takes
* VBN, VBP, VCN, VCP, VRN and VRP from its group's bias (group_bias in
* bank_bias.sp), whose rails are the column's own. SN is a pin so that the
* loop, noise and match testbenches can give the open summing node its DC
* path.
.subckt homogain_column avdd avss dvdd col vref vta vtb ph_rst ph_col ph_ta ph_tb gain1 gain0 vout sn
+ vbn vbp vcn vcp vrn vrp

* switched-capacitor stage and OTA
xcds col vta vtb sn vout vref s_rst s_rst_b s_col s_col_b s_ta s_ta_b s_tb s_tb_b gain1 gain0 dvdd avdd avss
+ cds_stage
xota vref sn vout avdd avss vbn vbp vcn vcp vrn vrp ota

* phase drivers
xdrv_rst ph_rst s_rst s_rst_b dvdd avdd avss phase_driver
xdrv_col ph_col s_col s_col_b dvdd avdd avss phase_driver
xdrv_ta ph_ta s_ta s_ta_b dvdd avdd avss phase_driver
xdrv_tb ph_tb s_tb s_tb_b dvdd avdd avss phase_driver

* decouple the column's rails
* When S_RST opens in every column at once, the drivers' edges draw their
* charge along the row's rails. Without local decoupling the far rails
* bounce by about 0.2 V, and the far S_RST opens on a narrowed gate swing.
* A MIM capacitor keeps its 10 pF up to the edges' frequencies, where a MOS
* capacitor of the same value has lost half of it to its gate resistance.
xdec avdd avss cap_cmim w=18u l=357u                       ; 10 pF under the row's lines, 18 um wide in a 20 um pitch

* wire loads between the blocks
* Each switch gate line runs about 40 um of Metal2 from its driver to the
* transmission gate, 4 fF, as in the single channel.
xws_rst s_rst avss cparasitic c=4f
xws_rst_b s_rst_b avss cparasitic c=4f
xws_col s_col avss cparasitic c=4f
xws_col_b s_col_b avss cparasitic c=4f
xws_ta s_ta avss cparasitic c=4f
xws_ta_b s_ta_b avss cparasitic c=4f
xws_tb s_tb avss cparasitic c=4f
xws_tb_b s_tb_b avss cparasitic c=4f

* VOUT runs about 80 um from the OTA output to the Cf plates, S_RST and the pin, 8 fF
xwvout vout avss cparasitic c=8f

* Each bias line drops about 100 um of Metal2 from the group's line to the OTA, 10 fF
xwbn vbn avss cparasitic c=10f
xwbp vbp avss cparasitic c=10f
xwcn vcn avss cparasitic c=10f
xwcp vcp avss cparasitic c=10f
xwrn vrn avss cparasitic c=10f
xwrp vrp avss cparasitic c=10f
.ends homogain_column
