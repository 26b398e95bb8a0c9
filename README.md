# crest-hold

crest-hold is a double-sampled, flip-around differential sample-and-hold for the 10-bit SAR ADC of a
low-power SKY130 receiver. Two sampling paths share one fully differential folded-cascode OTA. While
path A tracks the input, path B's capacitors are flipped around the OTA and hold its last sample, and
on the next clock phase the roles swap. The OTA is busy in both phases and a held sample is ready at
the end of every half period, so a 1 MHz clock gives 2 MS/s. Output common mode is set by a
switched-capacitor CMFB with one pair of refresh capacitors per path, so the OTA sees the same load
in both phases.

```
             +------------------------------ crest_hold --------------------------------+
  inp, inn ->| sampler A (tracks in p1, holds in p2)      core                          |
             |   Cs 1.02 pF a side, bottom-plate sampled  ----------------------------> |-> outp, outn
             | sampler B (tracks in p2, holds in p1) -->  ota: NMOS-input folded cascode |   (1 pF a side)
             |   top plates <---------------------------  cmfb: C2 sense, C1A and C1B    |
  vcmref  -->|                                              refresh, vcmfb = vcmg        |
  ibias   -->| bias: vbn vbnc vbp vbpc, replica vbcm and vbot ------------------------> |
  clk     -->| phases: p1 p1e p2 p2e and complements -> samplers, cmfb                  |
             +--------------------------------------------------------------------------+
```

The bottom plates sample onto vbot, a replica of the OTA's folding node about 0.3 V below vdd, so the
summing nodes sit there in hold and their switches are PMOS. Signal switches are transmission gates
with lvt NMOS halves. vbcm, the CMFB reference, comes from a half-scale replica of one OTA half with
its CMFB sink diode-connected, so the CMFB is left with random mismatch only.

## Results

All figures below are from `signoff run signoff/crest_hold.toml` on the schematic netlists with
estimated wire loads (no layout is drawn yet), in the run that closed with SIGNOFF OPEN for this
revision. "Worst" is over the four corners tt, ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V,
85 C) and ff_hot (ff, 1.98 V, 85 C), except where the row holds at tt only.

| Row | Limit | tt | Worst (corner) | Status |
|---|---|---|---|---|
| settle_mv, error 400 ns after a full-scale step | at most 0.5 mV | 0.00025 | 0.0029 (ss_hot) | met |
| gain_error_pct | at most 0.3 % | 0.14 | 0.21 (ff_hot) | met |
| cm_error_mv, 20 cycles after power-up | at most 20 mV | 0.91 | 2.35 (ff_hot) | met |
| pm_deg, differential loop in hold | at least 60 deg | 86.4 | 82.7 (ss_cold) | met |
| cm_pm_deg, CM loop in hold | at least 60 deg | 90.1 | 89.2 (ss_cold) | met |
| noise_uvrms, .noise estimate plus sampled kT/C | at most 250 uV | 168.6 (27 C) | 186.5 (85 C) | met |
| path_offset_mv, 30 mismatch samples | at most 2 mV | 0.26 (worst sample) | | met |
| power_uw at 1.8 V, 27 C | at most 150 uW | 126.4 | | met |
| function_tt, held sample error, full-scale sine | at most 5 mV | 0.78 | | met |
| function, at every corner | at most 5 mV | 0.78 | 1.70 (ss_cold) | met |
| model_match_mv | at most 1 mV | | | pending, no model yet |
| spur_dbc (stretch) | at most -62 dBc | | | not built |

The project's own rows hold the switch on-resistance budgets (worst at ss_cold: input 1.79 kohm of
2, hold to output 4.49 of 5, hold to summing node 4.21 of 5, bottom plate 1.44 of 5, CMFB 63 and 37 of
100), the phase timing (gap 2.35 to 4.97 ns within 2 to 6, lead 1.27 to 2.56 ns within 1 to 3) and
the operating point of the frozen small-signal decks (output common mode and summing nodes within
0.13 mV of vcmref and vbot). The path skew row misses at the slow corners (26 ps at ss_cold and
40 ps at ss_hot against 20 ps, 5.1 ps at tt) and is on the pending list.

Everything still open is listed in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | 1.0 Vpp differential at 0.9 V common mode |
| outp, outn | output | held differential sample, 1 pF load a side |
| clk | input | 1 MHz, path A tracks while it is high |
| ibias | input | 10 uA into the bias reference |
| vcmref | input | 0.9 V output common-mode reference |

## Setting up and running

The project needs ngspice, Magic, netgen, KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3.11
with numpy, matplotlib and pytest, and `signoff`, the sign-off tool that judges every row. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list.

```
make sim      # the whole sample-and-hold at tt: prints the held samples, writes build/sim/held_tt.png
make check    # the test command: pytest, then signoff run on each configuration in signoff/
```

`bash .ci/run` installs the Python packages into `build/venv` and runs `make check`, as CI does.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: ota, cmfb, core, sampler, phases, bias, and the top level |
| bench/ | ngspice decks, one a row group |
| crest_hold/ | Python that reads ngspice raw files and reduces them to figures |
| scripts/ | the wire-load script and the held-sample printer |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design failures, CI time |
