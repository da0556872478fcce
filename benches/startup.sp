* Bias start-up after a supply ramp

.include spice/homogain_channel.sp
.include benches/models/pixel.sp
.include benches/models/next_stage.sp
.include benches/models/references.sp
.include benches/models/gain_pins.sp

* SPICE's usual 1e-12 S from every node to ground. Without it this
* transient stalls at slow and -20 C, where nodes that only off channels
* join are all but floating (doc/design_notes.rst, Bank transients crawling).
.option rshunt=1e12

.param tramp=100n

* supplies, ramped from zero in the transient
* The DC values give the healthy operating point that the ramp must reach.
vavdd avdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vdvdd dvdd 0 dc {vdig} pwl(0 0 {tramp} {vdig})

* bench levels, ramped with the supplies
xvref vref 0 reference_level level=1.2 tramp={tramp}
xvta vta 0 reference_level level=1.5 tramp={tramp}
xvtb vtb 0 reference_level level=1.25 tramp={tramp}

* pixel held at its reset level, on the ramped supply
vfd fd 0 dc 2.6
xpix fd pix col avdd 0 pixel

* reset phase held, S_RST and S_COL closed from the logic rail
xdut avdd 0 dvdd col vref vta vtb dvdd dvdd 0 0 gain1 gain0 vout homogain_channel
xgain gain1 gain0 0 gain_pins gain=4
xnext vout 0 next_stage

* help the reference operating point into the healthy state
.nodeset v(xdut.xcore.xframe.xbias.nd)=0.5

* ramp length as a node, for the control block
vramp_length ramp_length 0 dc {tramp}

.tran 10n {tramp + 30u}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* healthy reference at the full supply
op
let ibias_ref = @n.xdut.xcore.xframe.xbias.xnb.nsg13_hv_nmos[ids]
let vout_ref = v(vout)
echo "ibias_ref = $&ibias_ref"
echo "vout_ref = $&vout_ref"
let t_ramp_end = v(ramp_length)
echo "t_ramp_end = $&t_ramp_end"

* power-up from zero
save @n.xdut.xcore.xframe.xbias.xnb.nsg13_hv_nmos[ids] v(vout)
run
let ibias = @n.xdut.xcore.xframe.xbias.xnb.nsg13_hv_nmos[ids]
wrdata startup.dat ibias v(vout)

shell python3 $ROOT/homogain/cpu_time.py
.endc
.end
