* pfet_01v8 2 x 20/1 units under mismatch, multiplied by m with and without mult

* bias near the pass array's at tt, 113 uA a unit
vs src 0 1.65
vg gate 0 0.35
vd drain 0 1.2

* Each device has its own drain source, so its current can be read alone.
vd1 d1 drain 0
vd4 d4 drain 0
vd100 d100 drain 0
vd1000 d1000 drain 0
vdbare dbare drain 0

x1 d1 gate src src sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 m=1 mult=1
+ ad=5.8 as=11.6 pd=41.16 ps=82.32
x4 d4 gate src src sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 m=4 mult=4
+ ad=5.8 as=11.6 pd=41.16 ps=82.32
x100 d100 gate src src sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 m=100 mult=100
+ ad=5.8 as=11.6 pd=41.16 ps=82.32
x1000 d1000 gate src src sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 m=1000 mult=1000
+ ad=5.8 as=11.6 pd=41.16 ps=82.32

* m alone, without mult
xbare dbare gate src src sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 m=1000
+ ad=5.8 as=11.6 pd=41.16 ps=82.32

.control
set numdgt=12
op

* current a unit, in uA; print keeps numdgt digits where echo keeps six
let unit_n1_ua = 1e6 * i(vd1)
let unit_n4_ua = 1e6 * i(vd4) / 4
let unit_n100_ua = 1e6 * i(vd100) / 100
let unit_n1000_ua = 1e6 * i(vd1000) / 1000
let unit_bare1000_ua = 1e6 * i(vdbare) / 1000
print unit_n1_ua unit_n4_ua unit_n100_ua unit_n1000_ua unit_bare1000_ua
.endc
.end
