* the bench's instance of the top level
xdut vdd 0 inp inn outp outn clk ibias vcmref crest_hold
