* C11 = 1000 fF, C12 = 1030 fF, delta = -1.477833 %
.SUBCKT MADPAS_DAC2C VDD VSS VREF OUT
XA1 TOP_A VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XA2 TOP_A VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XA3 TOP_A VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XA4 TOP_A VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XA5 TOP_A VSS SKY130_FD_PR__CAP_MIM_M3_1
+ W=9.85 L=9.85
XB1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XB2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XB3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XB4 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XB5 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
C1 OUT VREF 30000A $ thirty femtofarads
C2 OUT gb C=1e-15
.ENDS
