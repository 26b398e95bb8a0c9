* crest-hold top level
.include bias.spice
.include phases.spice
.include core.spice
.include sampler.spice

.subckt crest_hold vdd vss inp inn outp outn clk ibias vcmref pd
xbias ibias vbn vbnc vbp vbpc vbcm vbot pd pdb ready vdd vss bias
xphases clk pd pdb ready p1 p1b p2 p2b p1e p1eb p2e p2eb park parkb vdd vss phases
xcore sump sumn outp outn vcmfb vcmfb vcmref vbn vbnc vbp vbpc vbcm p1 p1b p2 p2b park parkb vdd vss core

* path A tracks in p1 and holds in p2, path B the other way round
* Each path's summing-node switch takes the early complement of its hold phase.
xsa inp inn outp outn sump sumn vbot p1 p1b p1e p1eb p2 p2b p2eb vdd vss sampler
xsb inp inn outp outn sump sumn vbot p2 p2b p2e p2eb p1 p1b p1eb vdd vss sampler
.ends crest_hold
