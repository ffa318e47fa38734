Comparator output levels with INP held away from the threshold
* Written by iguardmatch from levels.sp.j2; do not edit.
{{ header }}
* Defaults for a run outside signoff
.param vdd=1.2 vcm=0.6 tclk=2e-9
.param ibias=5u held=0
{%- for key, value in params.items() %}
.param {{ key }}={{ value }}
{%- endfor %}

* Supply, bias and clock: low in the first half of each cycle
vsupply vdd 0 {vdd}
ibias vdd ibias {ibias}
vclk clk 0 pulse(0 {vdd} {tclk/2} 20p 20p {tclk/2-20p} {tclk})
vinn inn 0 {vcm}
vinp inp 0 {vcm+held}
xdut inp inn clk ibias outp outn vdd 0 {{ cell }}
cloadp outp 0 5f
cloadn outn 0 5f

* Values for the control block
vperiod ref_period 0 {tclk}
vsup ref_vdd 0 {vdd}

.options {{ options }}

.control
set noinit

* Declare the state before the first run, so that it lives in the constant plot
let period = 0
let supply = 0
let high = 0
let low = 0
let span = 0
let tstep = {{ tstep }}
let tmax = {{ tmax }}
let k = 0
let t = 0
let t_rise = 0
let t_sample = 0
let level_p = 0
let level_n = 0
let winner = 0
let loser = 0
let margin = 0
let case_margin = 0
let worst = 1e6
let loser_peak = 0
let peak = 0
let levels_ok = 0

op
let period = v(ref_period)
let supply = v(ref_vdd)
let high = {{ high }} * supply
let low = {{ low }} * supply
let span = {{ cycles }} * period
save outp outn

* Hold INP at each offset for {{ cycles }} cycles from a reset. The winning output must
* lie above {{ high }} VDD and the other below {{ low }} VDD at every decision sample.
{%- for case in cases %}
alterparam held = {{ case.held }}
reset
tran $&tstep $&span 0 $&tmax
let case_margin = 1
let peak = 0
let k = 1
while k le {{ cycles }}
  let t = k * period - 50p
  meas tran level_p find v(outp) at=$&t
  meas tran level_n find v(outn) at=$&t
{%- if case.held > 0 %}
  let winner = level_p
  let loser = level_n
{%- else %}
  let winner = level_n
  let loser = level_p
{%- endif %}
  let margin = winner - high
  if low - loser lt margin
    let margin = low - loser
  end
  if margin lt case_margin
    let case_margin = margin
  end

  * Highest level of the losing output during the evaluation
  let t_rise = (k - 0.5) * period
  let t_sample = k * period - 50p
{%- if case.held > 0 %}
  meas tran loser_peak max v(outn) from=$&t_rise to=$&t_sample
{%- else %}
  meas tran loser_peak max v(outp) from=$&t_rise to=$&t_sample
{%- endif %}
  if loser_peak gt peak
    let peak = loser_peak
  end
  let k = k + 1
end
echo outp_{{ case.name }}_v = $&level_p
echo outn_{{ case.name }}_v = $&level_n
let case_margin = case_margin * 1e3
echo margin_{{ case.name }}_mv = $&case_margin
echo loser_peak_{{ case.name }}_v = $&peak
if case_margin lt worst
  let worst = case_margin
end
{%- endfor %}

* Every sample of every case must hold
let levels_ok = worst ge 0
echo level_margin_mv = $&worst
echo levels_ok = $&levels_ok
.endc
.end
