* Drawn core: the OTA and its SC-CMFB
.include ota.spice
.include cmfb.spice

* vcmfb and vcmg are apart here and joined one level up, so that a bench can open the CM loop on the drawn core.
* The summing nodes are crossed into the OTA: sump faces outp through Cs, so it must drive the input that inverts outp.
.subckt core sump sumn outp outn vcmfb vcmg vcmref vbn vbnc vbp vbpc vbcm p1 p1b p2 p2b park parkb vdd vss
xota sumn sump outp outn vcmg vbn vbnc vbp vbpc vdd vss ota
xcmfb outp outn vcmfb vcmref vbcm p1 p1b p2 p2b park parkb vdd vss cmfb
.ends core
