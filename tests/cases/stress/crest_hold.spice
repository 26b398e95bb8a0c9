* two sampler instances, as at the top level
.subckt crest_hold vdd vss inp inn outp outn clk ibias vcmref
xsa inp inn outp outn sump sumn vbot p1 p1b p1e p1eb p2 p2b p2eb vdd vss sampler
xsb inp inn outp outn sump sumn vbot p2 p2b p2e p2eb p1 p1b p1eb vdd vss sampler
.ends crest_hold
