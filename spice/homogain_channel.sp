* homogain channel top

.include homogain_core.sp

.subckt homogain_channel avdd avss dvdd col vref vta vtb ph_rst ph_col ph_ta ph_tb gain1 gain0 vout
xcore avdd avss dvdd col vref vta vtb ph_rst ph_col ph_ta ph_tb gain1 gain0 vout sn vref vout homogain_core
.ends homogain_channel
