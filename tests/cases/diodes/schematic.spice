* photodiode: schematic netlist of four fingers, as build writes it
.subckt photodiode VPD VSS
XD0 VSS VPD sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=8.5
XD1 VSS VPD sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=8.5
XD2 VSS VPD sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=8.5
XD3 VSS VPD sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=8.5
.ends
