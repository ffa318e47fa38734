* Comparator stand-in
* A test circuit only, never part of a signed-off cell.
.subckt igm_comparator INP INN CLK IBIAS OUTP OUTN VDD VSS vos=0 tdp=150p tdn=150p hyst=0 first=0 hip=1 hin=1 lop=0 lon=0

* Load the bias input
rbias IBIAS VSS 100k

* Scale the clock to the supply
bclk clk_n VSS v = v(CLK, VSS) / v(VDD, VSS)
bclk_b clk_b VSS v = 1 - v(clk_n)

* Compare against the offset, moved by the previous decision and before the first one
bprev prev VSS v = (v(memory, VSS) > 0.5 ? 1 : -1) * (v(seen, VSS) > 0.5 ? 1 : 0)
bcompare compare VSS v = v(INP, INN) > vos - hyst * v(prev, VSS) + (v(seen, VSS) > 0.5 ? 0 : first) ? 1 : 0

* Track the decision while CLK is below 0.3 VDD and hold it above
sdecide compare decision clk_b VSS sample
cdecision decision VSS 100f
rdecision decision VSS 1g

* Copy the held decision into the memory while CLK is above 0.7 VDD
* The memory and the flag of a decision made are tied to VSS through 1 Gohm, so the
* operating point at every reset starts with no previous decision.
bheld held VSS v = v(decision, VSS) > 0.5 ? 1 : 0
sremember held memory clk_n VSS sample
cmemory memory VSS 100f
rmemory memory VSS 1g
bmade made VSS v = 1
smade made seen clk_n VSS sample
cseen seen VSS 100f
rseen seen VSS 1g

* Delay the clock by tdp and tdn on terminated lines
tplus clk_n VSS clk_p VSS z0=1k td={tdp}
rplus clk_p VSS 1k
tminus clk_n VSS clk_m VSS z0=1k td={tdn}
rminus clk_m VSS 1k

* Raise the outputs on the delayed clock and drop them when CLK falls. The winning output
* rises to hip or hin of the supply and the other to lop or lon.
boutp OUTP VSS v = v(VDD, VSS) * v(clk_n, VSS) * v(clk_p, VSS) * (v(held, VSS) > 0.5 ? hip : lop)
boutn OUTN VSS v = v(VDD, VSS) * v(clk_n, VSS) * v(clk_m, VSS) * (v(held, VSS) > 0.5 ? lon : hin)

.model sample sw vt=0.7 vh=0 ron=100 roff=1e12
.ends igm_comparator
