{% if mode == "bias" -%}
Comparator preamplifier bias and equaliser conductance at one threshold
{%- else -%}
Comparator preamplifier residue after the opposite full-scale input
{%- endif %}
* Written by iguardmatch from recovery.sp.j2; do not edit.
{%- set hold = 3 %}
{%- set cycles = 6 + 2 * hold %}
{%- set plus_first, plus_settled = 3, 2 + hold %}
{%- set minus_first, minus_settled = 6 + hold, 5 + 2 * hold %}
{{ header }}
* Defaults for a run outside signoff
.param vdd=1.2 vcm=0.6 tclk=2e-9
.param ibias=5u overdrive=1m edge=20p vin=0 level=0.6
{%- for key, value in params.items() %}
.param {{ key }}={{ value }}
{%- endfor %}

* Supply, bias and clock: low in the first half of each cycle
vsupply vdd 0 {vdd}
ibias vdd ibias {ibias}
vclk clk 0 pulse(0 {vdd} {tclk/2} 20p 20p {tclk/2-20p} {tclk})
vinn inn 0 {vcm}
{%- if mode == "bias" %}
vinp inp 0 {vcm+vin}

* Copies of the equaliser switches, one pair at each level of a ladder below and above
* the preamplifier's output level; their gates follow the cell's own pulse
beq eq_copy 0 v = v(xdut.eq)
beqb eqb_copy 0 v = v(xdut.eqb)
{%- for offset in ladder %}
vlevel{{ loop.index0 }} copy{{ loop.index0 }} 0 {level{{ "%+g" % offset }}}
xswitch_n{{ loop.index0 }} copy{{ loop.index0 }} eq_copy copy{{ loop.index0 }} 0 {{ switch_n.model }} w={{ um(switch_n.finger) }}u l={{ um(switch_n.l) }}u ng=1 m={{ switch_n.fingers }}
xswitch_p{{ loop.index0 }} copy{{ loop.index0 }} eqb_copy copy{{ loop.index0 }} vdd {{ switch_p.model }} w={{ um(switch_p.finger) }}u l={{ um(switch_p.l) }}u ng=1 m={{ switch_p.fingers }}
{%- endfor %}
{%- else %}

* INP, each level from a CLK falling edge: 0 V for three cycles, +overdrive for
* {{ hold }}, VDD for three, -overdrive for {{ hold }}
vinp inp 0 pwl(0 0
+ {3*tclk} 0 {3*tclk+edge} {vcm+overdrive}
+ {{ '{' }}{{ 3 + hold }}*tclk{{ '}' }} {vcm+overdrive} {{ '{' }}{{ 3 + hold }}*tclk+edge{{ '}' }} {vdd}
+ {{ '{' }}{{ 6 + hold }}*tclk{{ '}' }} {vdd} {{ '{' }}{{ 6 + hold }}*tclk+edge{{ '}' }} {vcm-overdrive})
{%- endif %}
xdut inp inn clk ibias outp outn vdd 0 {{ cell }}
cloadp outp 0 5f
cloadn outn 0 5f

* Values for the control block
vperiod ref_period 0 {tclk}
vsupply_copy ref_vdd 0 {vdd}
vinput ref_vcm 0 {vcm}
vstep ref_overdrive 0 {overdrive}

.options {{ options }}

.control
set noinit
let period = 0
let supply = 0
let half = 0
let threshold = 0
let step = 0
let tstep = {{ tstep }}
let tmax = {{ tmax }}
let span = 0
let t = 0
let start = 0
{%- if mode == "bias" %}
let output_level = 0
let source_level = 0
let bias_level = 0
let tail_level = 0
let load_current = 0
let pair_current = 0
let signal = 0
let full_scale = 0
let full_output = 0
let off_pair_current = 0
let equaliser_on = 0
let equaliser_off = 0
let pulse_on = 0
let pulse_off = 0
let switch_charge = 0
let before_fall = 0
let after_fall = 0
let fall_kick = 0
let gate_level = 0
let stage_gate_level = 0
{%- else %}
let vd = 0
let plus_first = 0
let plus_settled = 0
let minus_first = 0
let minus_settled = 0
let residue_plus = 0
let residue_minus = 0
let decision = 0
let right_plus = 0
let right_minus = 0
let correct = 0
let settled_correct = 0
let rise = 0
let out = 0
let crossing = 0
let delay_plus_ps = 0
let delay_minus_ps = 0
let settled_delay_plus_ps = 0
let settled_delay_minus_ps = 0
{%- endif %}

op
let period = v(ref_period)
let supply = v(ref_vdd)
let half = supply / 2
let threshold = v(ref_vcm)
let step = v(ref_overdrive)
{%- if mode == "bias" %}

* Preamplifier at the threshold with CLK low
let output_level = v(xdut.an)
let source_level = v(xdut.{{ source }})
let tail_level = v(xdut.tail)
let load_current = @n.xdut.xml1.n{{ load_model }}[ids]
let pair_current = @n.xdut.xmp1.n{{ pair_model }}[ids]
echo output_level = $&output_level
echo source_level = $&source_level
echo tail_level = $&tail_level
echo load_current = $&load_current
echo pair_current = $&pair_current
{%- if bleed_model %}
let bias_level = v(xdut.pb)
echo bleed_gate_level = $&bias_level
{%- endif %}

* Settled output for -overdrive, the second decision's input
let t = 0 - step
alterparam vin = $&t
reset
op
let signal = v(xdut.an) - v(xdut.ap)
echo signal = $&signal

* Outputs with INP at the top of the range
let t = supply - threshold
alterparam vin = $&t
reset
op
let full_scale = v(xdut.an) - v(xdut.ap)
let full_output = v(xdut.an)
let off_pair_current = @n.xdut.xmp2.n{{ pair_model }}[ids]
echo full_scale = $&full_scale
echo full_output = $&full_output
echo off_pair_current = $&off_pair_current

* Two cycles with the inputs held at the threshold. The copies' conductance is
* integrated over the CLK-low half after the falling edge at one period; the first-stage
* gate level is averaged over 100 ps after the next rising edge ends.
alterparam vin = 0
alterparam level = $&output_level
reset
save xdut.eq xdut.an
{%- for offset in ladder %}
save @n.xswitch_n{{ loop.index0 }}.n{{ switch_n.model }}[gds] @n.xswitch_p{{ loop.index0 }}.n{{ switch_p.model }}[gds]
{%- endfor %}
let span = 2 * period
tran $&tstep $&span 0 $&tmax
let start = period
let t = 1.5 * period
{%- for offset in ladder %}
let conductance = @n.xswitch_n{{ loop.index0 }}.n{{ switch_n.model }}[gds] + @n.xswitch_p{{ loop.index0 }}.n{{ switch_p.model }}[gds]
meas tran switch_charge integ conductance from=$&start to=$&t
echo conductance_time_{{ loop.index0 }} = $&switch_charge
{%- endfor %}
meas tran pulse_on when v(xdut.eq)=$&half rise=1 from=$&start
meas tran pulse_off when v(xdut.eq)=$&half fall=1 from=$&start
let equaliser_on = pulse_on - start
let equaliser_off = pulse_off - start
echo equaliser_on = $&equaliser_on
echo equaliser_off = $&equaliser_off
meas tran before_fall find v(xdut.an) at=$&start
meas tran after_fall find v(xdut.an) at=$&pulse_on
let fall_kick = after_fall - before_fall
echo fall_kick = $&fall_kick
let start = 1.5 * period + 20p
let t = start + 100p
meas tran gate_level avg v(xdut.an) from=$&start to=$&t
let stage_gate_level = gate_level
echo stage_gate_level = $&stage_gate_level
{%- else %}
save clk outp outn xdut.an xdut.ap
let span = {{ cycles }} * period
tran $&tstep $&span 0 $&tmax
let vd = v(xdut.an) - v(xdut.ap)
let out = v(outp) - v(outn)

* Preamplifier output where CLK starts to rise, first and last cycle of each input
let t = {{ plus_first }} * period + period / 2
meas tran plus_first find vd at=$&t
let t = {{ plus_settled }} * period + period / 2
meas tran plus_settled find vd at=$&t
let t = {{ minus_first }} * period + period / 2
meas tran minus_first find vd at=$&t
let t = {{ minus_settled }} * period + period / 2
meas tran minus_settled find vd at=$&t
let residue_plus = plus_first - plus_settled
let residue_minus = minus_first - minus_settled
echo first_plus = $&plus_first
echo settled_plus = $&plus_settled
echo first_minus = $&minus_first
echo settled_minus = $&minus_settled
echo residue_plus = $&residue_plus
echo residue_minus = $&residue_minus

* Decisions at the end of the same cycles
let t = {{ plus_first + 1 }} * period - 50p
meas tran decision find out at=$&t
let right_plus = decision gt 0
let t = {{ minus_first + 1 }} * period - 50p
meas tran decision find out at=$&t
let right_minus = decision lt 0
let correct = right_plus and right_minus
echo correct = $&correct
let t = {{ plus_settled + 1 }} * period - 50p
meas tran decision find out at=$&t
let right_plus = decision gt 0
let t = {{ minus_settled + 1 }} * period - 50p
meas tran decision find out at=$&t
let right_minus = decision lt 0
let settled_correct = right_plus and right_minus
echo settled_correct = $&settled_correct

* Delays from CLK rising to the rising output, both through half the supply
if correct
  let t = {{ plus_first }} * period
  meas tran rise when v(clk)=$&half rise=1 from=$&t
  meas tran crossing when v(outp)=$&half rise=1 from=$&t
  let delay_plus_ps = (crossing - rise) * 1e12
  let t = {{ minus_first }} * period
  meas tran rise when v(clk)=$&half rise=1 from=$&t
  meas tran crossing when v(outn)=$&half rise=1 from=$&t
  let delay_minus_ps = (crossing - rise) * 1e12
  echo delay_plus_ps = $&delay_plus_ps
  echo delay_minus_ps = $&delay_minus_ps
end
if settled_correct
  let t = {{ plus_settled }} * period
  meas tran rise when v(clk)=$&half rise=1 from=$&t
  meas tran crossing when v(outp)=$&half rise=1 from=$&t
  let settled_delay_plus_ps = (crossing - rise) * 1e12
  let t = {{ minus_settled }} * period
  meas tran rise when v(clk)=$&half rise=1 from=$&t
  meas tran crossing when v(outn)=$&half rise=1 from=$&t
  let settled_delay_minus_ps = (crossing - rise) * 1e12
  echo settled_delay_plus_ps = $&settled_delay_plus_ps
  echo settled_delay_minus_ps = $&settled_delay_minus_ps
end
{%- endif %}
.endc
.end
