boot_forward_mv, attempt 5
==========================

Starting point: attempt 4, whose pumped gate forward-biases its devices' sources in the charge tub
at the first track after a long hold.

Change: the diode-connected NMOS that holds the pumped gate up sits in a tub of its own on the
pump's drive, which never rises above the pumped gate, and is 1 um wide. The NMOS that refreshed the
gate from the upper plate is removed, so no junction in the charge tub touches the pumped gate.

Run: the same copies for 7 us (scratch runs a2_tt, a2_ss_hot and a2_ff_hot). Because the NOR pair's
pd input let both phases pulse high for about 10 ns near 1 V of supply, the copies were also run
with every phase output forced to its hold level by pd at the output stage instead (scratch runs
o_tt, o_ss_cold, o_ss_hot and o_ff_hot), which is what the power-down mode asks of the phase
generator.

Figure: with the NOR-pair gating, 287.4 mV at tt, 534.6 mV at ss_hot and 428.4 mV at ff_hot, the
last two on the transfer device's drain (the boosted gate) over its n-well (the upper plate) while
both phases pulse high during the ramp. With the outputs gated, 276.6 mV at tt (the charge tub over
the upper plate, 51 ns into the ramp), 239.0 mV at ss_hot, 174.1 mV at ff_hot and 502.1 mV at
ss_cold, the last at t = 0 (see attempt 6). After pd falls no junction exceeds 160 mV at any corner.
A MIM capacitor from the clear node to vdd and one from the cascode's source to vss, each tried to
keep the boosted gate low during the ramp, made tt worse (570.8 and 450.5 mV). Kept, with the
changes of attempt 6.
