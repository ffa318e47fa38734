* Broken comparator stand-in
* A test circuit only, never part of a signed-off cell. Its switch names a model that is
* defined nowhere, so ngspice must refuse the deck.
.subckt igm_comparator INP INN CLK IBIAS OUTP OUTN VDD VSS
rbias IBIAS VSS 100k
sdecide INP OUTP CLK VSS undefined_switch
routp OUTP VSS 10k
routn OUTN VSS 10k
.ends igm_comparator
