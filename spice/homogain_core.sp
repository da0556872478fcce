* homogain channel core

.include ota.sp

* The channel without its OTA, so that the booster-loop testbench can build
* the OTA from its three cells inside the closed CDS loop.
.subckt homogain_frame avdd avss dvdd col vref vta vtb ph_rst ph_col ph_ta ph_tb gain1 gain0 vout sn
+ vbn vbp vcn vcp vrn vrp

* bias
xbias avdd avss vref vbn vbp vcn vcp vrn vrp bias

* switched-capacitor stage
xcds col vta vtb sn vout vref s_rst s_rst_b s_col s_col_b s_ta s_ta_b s_tb s_tb_b gain1 gain0 dvdd avdd avss
+ cds_stage

* phase drivers
xdrv_rst ph_rst s_rst s_rst_b dvdd avdd avss phase_driver
xdrv_col ph_col s_col s_col_b dvdd avdd avss phase_driver
xdrv_ta ph_ta s_ta s_ta_b dvdd avdd avss phase_driver
xdrv_tb ph_tb s_tb s_tb_b dvdd avdd avss phase_driver

* wire loads between the blocks
* Each switch gate line runs about 40 um of Metal2 from its driver to the
* transmission gate, 4 fF.
xws_rst s_rst avss cparasitic c=4f
xws_rst_b s_rst_b avss cparasitic c=4f
xws_col s_col avss cparasitic c=4f
xws_col_b s_col_b avss cparasitic c=4f
xws_ta s_ta avss cparasitic c=4f
xws_ta_b s_ta_b avss cparasitic c=4f
xws_tb s_tb avss cparasitic c=4f
xws_tb_b s_tb_b avss cparasitic c=4f
.ends homogain_frame

* The channel with the OTA's (+) input and output brought out as pins, so
* that the top and the loop and noise testbenches share one netlist.
.subckt homogain_core avdd avss dvdd col vref vta vtb ph_rst ph_col ph_ta ph_tb gain1 gain0 vout sn
+ ota_p ota_out
xframe avdd avss dvdd col vref vta vtb ph_rst ph_col ph_ta ph_tb gain1 gain0 vout sn vbn vbp vcn vcp vrn
+ vrp homogain_frame
xota ota_p sn ota_out avdd avss vbn vbp vcn vcp vrn vrp ota

* wire load of the output
* VOUT runs about 80 um from the OTA output to the Cf plates, S_RST and the
* output pin, 8 fF.
xwvout ota_out avss cparasitic c=8f
.ends homogain_core
