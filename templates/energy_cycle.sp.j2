Comparator energy per decision with INP alternating about INN every cycle
* Written by iguardmatch from energy_cycle.sp.j2; do not edit.
{%- set settling = 2 %}
{%- set cycles = 8 %}
{{ header }}
* Defaults for a run outside signoff
.param vdd=1.2 vcm=0.6 tclk=2e-9
.param ibias=5u edge=20p overdrive={{ patterns[0] }}
{%- for key, value in params.items() %}
.param {{ key }}={{ value }}
{%- endfor %}

* Supply, bias and clock: low in the first half of each cycle
vsupply vdd 0 {vdd}
ibias vdd ibias {ibias}
vclk clk 0 pulse(0 {vdd} {tclk/2} {edge} {edge} {tclk/2-edge} {tclk})
vinn inn 0 {vcm}

* INP steps to the other side of INN at every CLK falling edge
vinp inp 0 pulse({vcm-overdrive} {vcm+overdrive} {tclk} {edge} {edge} {tclk-edge} {2*tclk})
xdut inp inn clk ibias outp outn vdd 0 {{ cell }}
cloadp outp 0 5f
cloadn outn 0 5f

* Values for the control block
vperiod ref_period 0 {tclk}
vsupplyref ref_vdd 0 {vdd}
vedge ref_edge 0 {edge}

.options {{ options }}

.control
set noinit

* Declare the state before the first run, so that it lives in the constant plot
let period = 0
let supply = 0
let rise = 0
let tstep = {{ tstep }}
let tmax = {{ tmax }}
let span = 0
let k = 0
let t = 0
let start = 0
let stop = 0
let q_supply = 0
let q_edge = 0
let q_clock = 0
let decision = 0
let sign = 0
let wrong = 0
let static_ua = 0
let level = 0
let vdd_fj = 0
let clock_fj = 0
let energy_fj = 0
{%- for overdrive in patterns %}
let energy_{{ loop.index }} = 0
{%- endfor %}

* Operating point with CLK low
op
let period = v(ref_period)
let supply = v(ref_vdd)
let rise = v(ref_edge)
let static_ua = -i(vsupply) * 1e6
echo static_ua = $&static_ua

* Print the resting levels of the reset phase
{%- for node in ("an", "ap", "tail", "lt") %}
let level = v(xdut.{{ node }})
echo {{ node }}_v = $&level
{%- endfor %}
{%- if transient %}
save vsupply#branch vclk#branch outp outn
let span = {{ settling + cycles }} * period
let start = {{ settling }} * period
let stop = span
{%- for overdrive in patterns %}
{%- set tag = "%gmv" % (overdrive * 1000) %}

* Run the pattern of {{ tag }} either side
{%- if not loop.first %}
alterparam overdrive = {{ overdrive }}
reset
{%- endif %}
tran $&tstep $&span 0 $&tmax

* Sum the charge from the supply over the counted cycles
meas tran q_supply integ i(vsupply) from=$&start to=$&stop
let vdd_fj = -q_supply * supply / {{ cycles }} * 1e15

* Sum the charge into the clock pin while it rises, and count the wrong decisions.
* INP is below INN in even cycles.
let out = v(outp) - v(outn)
let q_clock = 0
let wrong = 0
let k = {{ settling }}
while k < {{ settling + cycles }}
  let t = (k + 0.5) * period
  let stop = t + rise
  meas tran q_edge integ i(vclk) from=$&t to=$&stop
  let q_clock = q_clock - q_edge
  let t = (k + 1) * period - 50p
  meas tran decision find out at=$&t
  let sign = 2 * (k - 2 * floor(k / 2)) - 1
  if decision * sign le 0
    let wrong = wrong + 1
  end
  let k = k + 1
end
let stop = span
let clock_fj = q_clock * supply / {{ cycles }} * 1e15
let energy_{{ loop.index }} = vdd_fj + clock_fj
echo vdd_fj_{{ tag }} = $&vdd_fj
echo clock_fj_{{ tag }} = $&clock_fj
echo energy_fj_{{ tag }} = $&energy_{{ loop.index }}
echo wrong_{{ tag }} = $&wrong
{%- endfor %}

* Pick the worse pattern
let energy_fj = energy_1
{%- for overdrive in patterns[1:] %}
if energy_{{ loop.index + 1 }} gt energy_fj
  let energy_fj = energy_{{ loop.index + 1 }}
end
{%- endfor %}
echo energy_fj = $&energy_fj
{%- endif %}
.endc
.end
