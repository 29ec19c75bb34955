.subckt plate c0 c1 mult=1
+ w=1 l=1
.param wc = {w+plate_dw*1e6}
+ lc = {l+plate_dw*1e6}
c1 c0 c1 c = {plate_ca*wc*lc*(1+mc_switch*AGAUSS(0,1.0,1))}
.param inside = 99
.ends plate

.subckt two_plates c0 c1 w=1 l=1
c1 c0 c1 {plate_ca*w*l}
c2 c0 c1 'plate_ca*w*l'
.ends two_plates

.subckt junction a c mult=1
+ area=1 perim=1
Djunction a c card area = {area} pj = {perim*2}
.model card d
+ level = 3
+ cj = {plate_cj}
+ mj = 0.5
+ pb = 0.8
.ends junction

.subckt no_capacitor a c
r1 a c 1k
.ends no_capacitor
