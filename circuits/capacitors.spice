* Unit capacitor groups

* I1 group: Cs1, Ci1 and Cfb of both halves, top plates on the summing side
.subckt capgroup1 S1P_T S1P_B S1N_T S1N_B I1P_T I1P_B I1N_T I1N_B FBP_T FBP_B FBN_T FBN_B VSS
* s1 p side, 1 unit
XCS1P0 S1P_T S1P_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ Cu 500 fF, set by kT/C of the input at 105 C
* s1 n side, 1 unit
XCS1N0 S1N_T S1N_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* i1 p side, 4 units
XCI1P0 I1P_T I1P_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ a = Cs1/Ci1 = 1/4
XCI1P1 I1P_T I1P_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCI1P2 I1P_T I1P_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCI1P3 I1P_T I1P_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* i1 n side, 4 units
XCI1N0 I1N_T I1N_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCI1N1 I1N_T I1N_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCI1N2 I1N_T I1N_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCI1N3 I1N_T I1N_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* fb p side, 8 units
XCFBP0 FBP_T FBP_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ c = Cfb/Ci1 = 2, the ratio that places the notch
XCFBP1 FBP_T FBP_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCFBP2 FBP_T FBP_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCFBP3 FBP_T FBP_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCFBP4 FBP_T FBP_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCFBP5 FBP_T FBP_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCFBP6 FBP_T FBP_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCFBP7 FBP_T FBP_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* fb n side, 8 units
XCFBN0 FBN_T FBN_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCFBN1 FBN_T FBN_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCFBN2 FBN_T FBN_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCFBN3 FBN_T FBN_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCFBN4 FBN_T FBN_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCFBN5 FBN_T FBN_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCFBN6 FBN_T FBN_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCFBN7 FBN_T FBN_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
.ends capgroup1

* I2 group: Cs2 and Ci2 of both halves
.subckt capgroup2 S2P_T S2P_B S2N_T S2N_B I2P_T I2P_B I2N_T I2N_B VSS
* s2 p side, 2 units
XCS2P0 S2P_T S2P_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ b = Cs2/Ci2 = 1
XCS2P1 S2P_T S2P_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* s2 n side, 2 units
XCS2N0 S2N_T S2N_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCS2N1 S2N_T S2N_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* i2 p side, 2 units
XCI2P0 I2P_T I2P_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCI2P1 I2P_T I2P_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* i2 n side, 2 units
XCI2N0 I2N_T I2N_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCI2N1 I2N_T I2N_B sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
.ends capgroup2
