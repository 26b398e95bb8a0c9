boot_overstress_mv, attempt 7
=============================

Starting point: on the wake bench, 68.5 mV at tt, 87.9 mV at ff_hot and 132.1 mV at ss_cold. At
ss_cold the worst pair was the input switch's drain (the top plate) over its body (the lower plate)
at the first hold end after the park opened, 7.0 us into the run. A copy of the wake deck at ss_cold
with the bias nets saved (scratch run wk) showed vbot back near 1.07 V 0.8 us after pd fell but vbcm
still at 0.04 V until 6.4 us, because each track phase draws the bottom plates' charge from vbot
while the park holds the outputs. The four-period count opened the park at about 6.5 us, with vbcm
at 0.19 V; the output common mode then rose to 1.57 V and the next hold end kicked the top plate to
1.73 V on a 1.62 V supply.

Change: the park count has eight master-slave stages instead of four, so the park opens about 8 us
after pd falls. Every deck that starts from ``.ic`` sets the count's outputs high, as they stand in
normal operation, and the phases bench does the same and reads its figures from 2 us on. The run
also carried the phase generator's main NAND of boot_forward_mv, attempt 7.

Run: ``signoff sim signoff/crest_hold.toml wake --corner ss_cold``, extracted core (run
build/run/wake_ss_cold of this stage), and at tt, ss_hot and ff_hot with the four-stage count and the
main NAND (runs wake_tt, wake_ss_hot and wake_ff_hot).

Figure: 76.6 mV at ss_cold with the eight-stage count; 68.4 mV at tt, 70.1 mV at ss_hot and 87.9 mV
at ff_hot with four stages. Met at every corner on these runs. Kept.
