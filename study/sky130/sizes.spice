* madpas_dac2c switch and shifter sizes, SKY130 (widths per finger, um)
.param share_n_w=0.43 share_n_nf=10
.param share_p_w=0.43 share_p_nf=10
.param vref_p_w=0.43 vref_p_nf=10
.param vss_n_w=0.43 vss_n_nf=10
.param switch_l=0.15

.param cg_share_w=3.25 cg_share_l=3.25
.param cg_vref_w=4.2 cg_vref_l=4.2
.param ch_w=2 ch_l=2
.param latch_w=0.42 latch_l=0.15
.param driver_n_w=0.42 driver_p_w=0.84 driver_l=0.15

.param wiring=20f
