* rc low-pass written in every raw file form
vin in 0 pwl(0 0 1n 1) ac 1
r1 in out 1k
c1 out 0 1n

.control
set num_threads=1
tran 10n 5u 0 10n
write rc_tran_binary.raw v(out) in i(vin)
set filetype=ascii
write rc_tran_ascii.raw v(out) in i(vin)

ac dec 10 1k 100meg
write rc_ac_ascii.raw v(out)
set filetype=binary
write rc_ac_binary.raw v(out)

* ac then tran in one file of each form
write rc_both_binary.raw v(out)
set filetype=ascii
write rc_both_ascii.raw v(out)
setplot tran1
set appendwrite
write rc_both_ascii.raw v(out)
set filetype=binary
write rc_both_binary.raw v(out)
.endc
.end
