* rc low-pass run in batch mode into one ascii raw file
vin in 0 pwl(0 0 1n 1) ac 1
r1 in out 1k
c1 out 0 1n
.tran 10n 5u 0 10n
.ac dec 10 1k 100meg
.op

.control
set num_threads=1
set filetype=ascii
run
.endc
.end
