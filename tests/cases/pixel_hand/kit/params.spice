* global parameters, as the corner files write them
.param
+ plate_ca = {2e-15+corner_factor*0.0} + mc_switch*GAUSS(0,0.027,1)
+ plate_dw = 0.15u ; um, a comment the reader drops
+ corner_factor = 1
.param edge = 'sqrt(4)*1meg*1e-6'  plate_cj = {1.5e-3*1e-12*junction_mult}
.param junction_mult = 0.9
.param circular = {circular*2}
.param garbled = {2e-15 ** }
.param later = 1
.param later = 3
