* A small library in the kit's layout for the tests of pallet_pixel.analysis.kit
.lib tt
.param mc_switch=0
.include params.spice
.include devices.spice
.endl tt

.lib ss
.param mc_switch=0
.include missing.spice
.endl ss

.lib loop
.include self.spice
.endl loop
