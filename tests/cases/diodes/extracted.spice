* photodiode, extracted by Magic
.subckt photodiode VPD VSS
X0 VSS VPD sky130_fd_pr__diode_pw2nd_05v5 perim=8.5 area=1
X1 VSS VPD sky130_fd_pr__diode_pw2nd_05v5 perim=8.5
+ area=1
X2 VSS VPD sky130_fd_pr__diode_pw2nd_05v5 perim=8.5 area=1
X3 VSS VPD sky130_fd_pr__diode_pw2nd_05v5 perim=8.5 area=1
Cw0 VPD VSS 8.7082e-16
.ends photodiode
