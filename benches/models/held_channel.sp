* Bench around a channel held in one phase

* The deck includes the pixel and reference models and places the channel.
* reset_phase selects the phase (1 closes S_RST) and can be changed with
* alterparam. The pixel source carries an AC input for the noise testbench.
.param reset_phase=0

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdig}

* bench levels
xvref vref 0 reference_level level=1.2
xvta vta 0 reference_level level=1.5
xvtb vtb 0 reference_level level=1.25

* pixel held at its reset level
vfd fd 0 dc 2.6 ac 0
xpix fd pix col avdd 0 pixel

* static phases
vph_rst ph_rst 0 dc {vdig*reset_phase}
vph_col ph_col 0 dc {vdig}
vph_ta ph_ta 0 dc 0
vph_tb ph_tb 0 dc 0
