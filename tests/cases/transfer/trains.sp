* Pulse trains for the stand-in pixels. OUT crosses 0.9 V rising at t1 to t4
* and falling 2 us after each, with 10 ns edges. The periods are 0.998, 1.003
* and 0.999 times p. VPD falls from 1 V to its first bottom at t1, and in each
* period rises in 0.5 us from 0.32 V to 0.85 V (0.86 V in the second) and
* falls straight to the next bottom at the next rising OUT.
.subckt train o v vss t1=1m p=1m
.param t2={t1 + 0.998 * p} t3={t2 + 1.003 * p} t4={t3 + 0.999 * p}
.param w=2u r=0.5u e=10n lo=0.32 hi=0.85 hi2=0.86
vo o vss pwl(0 0 {t1 - e/2} 0 {t1 + e/2} 1.8 {t1 + w - e/2} 1.8 {t1 + w + e/2} 0
+ {t2 - e/2} 0 {t2 + e/2} 1.8 {t2 + w - e/2} 1.8 {t2 + w + e/2} 0
+ {t3 - e/2} 0 {t3 + e/2} 1.8 {t3 + w - e/2} 1.8 {t3 + w + e/2} 0
+ {t4 - e/2} 0 {t4 + e/2} 1.8 {t4 + w - e/2} 1.8 {t4 + w + e/2} 0)
vv v vss pwl(0 1 {t1} {lo} {t1 + r} {hi} {t2} {lo} {t2 + r} {hi2} {t3} {lo} {t3 + r} {hi}
+ {t4} {lo} {t4 + r} {hi} {t4 + p} {lo})
.ends train

* the same with the fourth pulse left out
.subckt train_short o v vss t1=1m p=1m
.param t2={t1 + 0.998 * p} t3={t2 + 1.003 * p}
.param w=2u r=0.5u e=10n lo=0.32 hi=0.85 hi2=0.86
vo o vss pwl(0 0 {t1 - e/2} 0 {t1 + e/2} 1.8 {t1 + w - e/2} 1.8 {t1 + w + e/2} 0
+ {t2 - e/2} 0 {t2 + e/2} 1.8 {t2 + w - e/2} 1.8 {t2 + w + e/2} 0
+ {t3 - e/2} 0 {t3 + e/2} 1.8 {t3 + w - e/2} 1.8 {t3 + w + e/2} 0)
vv v vss pwl(0 1 {t1} {lo} {t1 + r} {hi} {t2} {lo} {t2 + r} {hi2} {t3} {lo} {t3 + r} {hi} {t3 + p} {lo})
.ends train_short

* no pulse at all: OUT stays low and VPD holds
.subckt train_none o v vss t1=1m p=1m
vo o vss 0
vv v vss 0.6
.ends train_none
