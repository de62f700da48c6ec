* Lone switch into a capacitor
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.options sparse
.temp @TEMP@

* Switch fully on into 1 pF
vin in 0 dc 1.0 ac 1
xm1 in g out 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vg g 0 3.3
c1 out 0 1p
iprobe in out dc 0 ac 0

.control
set num_threads=1
op
let gds = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[gds]
print gds > lone.sw.gds.txt

* Take each device's share
noise v(out) vin dec 20 1k 100G 1
setplot noise2
print all > lone.noise.txt

* Take the switch's transimpedance
alter vin ac=0
alter iprobe ac=1
ac dec 20 1k 100G
let z = mag(v(out))
wrdata lone.sw.z.txt z
.endc
.end
