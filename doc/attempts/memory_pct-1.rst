memory_pct, attempt 1
=====================

Starting point: the first extracted pass (``signoff run signoff/crest_hold.toml``) read 0.035 to
0.050 % at the four corners against 0.02 %, while the schematic pass read 0.0027 to 0.020 %. The
extracted core held 0.32 fF from sump to outp and from sumn to outn, a capacitor in parallel with
Cs that is never reset.

Change: in layout/core.py the summing-node strap is innermost in each side channel and the tail
strap runs between it and the output strap.

Figure: the coupling fell to 2 aF. The gain bench on the extracted core read 0.0033 % at tt,
0.0136 % at ff_hot, and 0.0219 % at ss_hot on path B (``signoff sim signoff/crest_hold.toml gain
--corner CORNER``), still over the limit at ss_hot.
