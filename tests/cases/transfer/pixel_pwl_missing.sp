* The stand-in of pixel_pwl.sp with no OUT edge at 7 nA and no fourth rising
* OUT at 30 nA.
.subckt pfm_pixel VDD VSS OUT VPD
* the photocurrent in nA, from the current that leaves VPD
vsense VPD vpdi 0
bph nph VSS v = -1e9 * i(vsense)
* one train for each point
x1na o1 v1 VSS train t1=3.824m p=2.7816m
x2na o2 v2 VSS train t1=1.912m p=1.3928m
x3na o3 v3 VSS train t1=1.275m p=929.8u
x5na o5 v5 VSS train t1=764.7u p=559.44u
x7na o7 v7 VSS train_none t1=546.2u p=400.72u
x10na o10 v10 VSS train t1=382.4u p=281.69u
x14na o14 v14 VSS train t1=273.1u p=202.35u
x20na o20 v20 VSS train t1=191.2u p=142.86u
x25na o25 v25 VSS train t1=152.9u p=115.11u
x30na o30 v30 VSS train_short t1=127.5u p=96.618u
* the train of the point that runs drives OUT and VPD
bout OUT VSS v = (abs(v(nph) - 1) < 0.5) * v(o1)
+ + (abs(v(nph) - 2) < 0.5) * v(o2)
+ + (abs(v(nph) - 3) < 0.5) * v(o3)
+ + (abs(v(nph) - 5) < 0.5) * v(o5)
+ + (abs(v(nph) - 7) < 0.5) * v(o7)
+ + (abs(v(nph) - 10) < 0.5) * v(o10)
+ + (abs(v(nph) - 14) < 0.5) * v(o14)
+ + (abs(v(nph) - 20) < 0.5) * v(o20)
+ + (abs(v(nph) - 25) < 0.5) * v(o25)
+ + (abs(v(nph) - 30) < 0.5) * v(o30)
bvpd vpdi VSS v = (abs(v(nph) - 1) < 0.5) * v(v1)
+ + (abs(v(nph) - 2) < 0.5) * v(v2)
+ + (abs(v(nph) - 3) < 0.5) * v(v3)
+ + (abs(v(nph) - 5) < 0.5) * v(v5)
+ + (abs(v(nph) - 7) < 0.5) * v(v7)
+ + (abs(v(nph) - 10) < 0.5) * v(v10)
+ + (abs(v(nph) - 14) < 0.5) * v(v14)
+ + (abs(v(nph) - 20) < 0.5) * v(v20)
+ + (abs(v(nph) - 25) < 0.5) * v(v25)
+ + (abs(v(nph) - 30) < 0.5) * v(v30)
* 1 uA from VDD, and 1 uA more while OUT is at 1.8 V
rdd VDD VSS 1.8meg
bdd VDD VSS i = 1e-6 * v(OUT) / 1.8
.ends pfm_pixel
