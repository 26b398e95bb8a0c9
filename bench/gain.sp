crest-hold gain from eight held levels

.include ../spice/crest_hold.spice
.include stimulus.spice

vsup vdd 0 {vdd}
iref vdd ibias 10u
vpd pd_src 0 0

* Eight levels from -0.5 V to +0.5 V differential. The input changes a quarter period before each
* sampling instant, so every held sample is a new level, and each path holds all eight in a scrambled
* order (path A 5 1 4 3 0 7 2 6, path B 1 2 4 5 7 6 0 3, levels numbered upwards). The order keeps the
* previous held sample uncorrelated with the input in both paths (|r| below 0.01), so a fit can tell
* the memory term from the gain. Four warm-up periods come first at 0 V.
vinp inp_src 0 pwl(0 0.9 4.25u 0.9 4.251u 1.00714 4.75u 1.00714 4.751u 0.72143 5.25u 0.72143 5.251u 0.72143
+ 5.75u 0.72143 5.751u 0.79286 6.25u 0.79286 6.251u 0.93571 6.75u 0.93571 6.751u 0.93571
+ 7.25u 0.93571 7.251u 0.86429 7.75u 0.86429 7.751u 1.00714 8.25u 1.00714 8.251u 0.65
+ 8.75u 0.65 8.751u 1.15 9.25u 1.15 9.251u 1.15 9.75u 1.15 9.751u 1.07857 10.25u 1.07857
+ 10.251u 0.79286 10.75u 0.79286 10.751u 0.65 11.25u 0.65 11.251u 1.07857 11.75u 1.07857
+ 11.751u 0.86429)
vinn inn_src 0 pwl(0 0.9 4.25u 0.9 4.251u 0.79286 4.75u 0.79286 4.751u 1.07857 5.25u 1.07857 5.251u 1.07857
+ 5.75u 1.07857 5.751u 1.00714 6.25u 1.00714 6.251u 0.86429 6.75u 0.86429 6.751u 0.86429
+ 7.25u 0.86429 7.251u 0.93571 7.75u 0.93571 7.751u 0.79286 8.25u 0.79286 8.251u 1.15
+ 8.75u 1.15 8.751u 0.65 9.25u 0.65 9.251u 0.65 9.75u 0.65 9.751u 0.72143 10.25u 0.72143
+ 10.251u 1.00714 10.75u 1.00714 10.751u 1.15 11.25u 1.15 11.251u 0.72143 11.75u 0.72143
+ 11.751u 0.93571)

.ic v(xdut.sump)={vdd-0.32} v(xdut.sumn)={vdd-0.32} v(xdut.vcmfb)=0.75

.control
save v(outp) v(outn) v(inp_src) v(inn_src) v(vcmref_src) v(vdd) v(xdut.p1) v(xdut.p2) v(xdut.p1e) v(xdut.p2e) i(vsup)
tran 1n 12.6u 0 2n
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let p1e = v(xdut.p1e)
let p2e = v(xdut.p2e)
let ivdd = -i(vsup)
write gain.raw v(outp) v(outn) v(inp_src) v(inn_src) v(vcmref_src) v(vdd) p1 p2 p1e p2e ivdd
.endc
.end
