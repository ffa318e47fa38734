Differential pair offset bench
* Written by iguardmatch.benches from pair.sp.j2; do not edit.
{%- set pairs = [("cc", "igm_pair_centroid", "offset_centroid_uv"),
                 ("id", "igm_pair_interdigitated", "offset_interdigitated_uv"),
                 ("dn", "igm_pair_dense", "offset_dense_uv")] %}
{%- set range_mv, steps = 8.192, 13 %}

* Defaults for a run by hand
.param vdd=1.2 vcm=0.6 tclk=2e-9
.param itail=40u vcross=0.6
.param{% for tag, cell, figure in pairs %} vid_{{ tag }}=0{% endfor %}

* Supply and precharge clock
vsupply vdd 0 {vdd}
vprecharge precharge 0 pwl(0 1 {tclk/2} 1 {tclk/2+1p} 0)
.model ideal_switch sw vt=0.5 vh=0 ron=1 roff=1e12

* Values for the control block
vperiod ref_period 0 {tclk}
vlevel ref_level 0 {vcross}
{% for tag, cell, figure in pairs %}
* Cell {{ cell }}
x{{ tag }} ga_{{ tag }} gb_{{ tag }} da_{{ tag }} db_{{ tag }} s_{{ tag }} 0 {{ cell }}
itail_{{ tag }} s_{{ tag }} 0 {itail}
vga_{{ tag }} ga_{{ tag }} 0 {vcm+vid_{{ tag }}/2}
vgb_{{ tag }} gb_{{ tag }} 0 {vcm-vid_{{ tag }}/2}
sa_{{ tag }} vdd da_{{ tag }} precharge 0 ideal_switch
sb_{{ tag }} vdd db_{{ tag }} precharge 0 ideal_switch
{% endfor %}
* Tighten the tolerances and hold the time step to 1 ps (a two-thousandth of the period),
* because a crossing-time difference of a few fs decides the last steps of the bisection.
.options reltol=1e-5 abstol=1e-15 vntol=1e-9

.control
set noinit

* Declare the state before op
* Vectors made now live in the constant plot, which outlasts every tran plot and
* destroy all. A vector made later belongs to the plot that was current then.
let range = {{ range_mv }}e-3
let step = 0
let period = 0
let half = 0
let level = 0
let tstep = 0
{%- for tag, cell, figure in pairs %}
let low_{{ tag }} = -range
let high_{{ tag }} = range
let vid_{{ tag }} = 0
let failed_{{ tag }} = 0
{%- endfor %}

* Read the period and the crossing level
op
let period = v(ref_period)
let half = period / 2
let level = v(ref_level)
let tstep = period / 2000
save{% for tag, cell, figure in pairs %} da_{{ tag }} db_{{ tag }}{% endfor %}

* Bisect every pair at once
while step < {{ steps }}
{%- for tag, cell, figure in pairs %}
  let vid_{{ tag }} = (low_{{ tag }} + high_{{ tag }}) / 2
  alterparam vid_{{ tag }} = $&vid_{{ tag }}
{%- endfor %}
  reset
  tran $&tstep $&period 0 $&tstep
{%- for tag, cell, figure in pairs %}

  * Step {{ cell }} toward the balance
  * Preset both times to -1, because a failed meas leaves its vector as it was.
  let fall_a_{{ tag }} = -1
  let fall_b_{{ tag }} = -1
  meas tran fall_a_{{ tag }} when v(da_{{ tag }})=$&level fall=1 from=$&half
  meas tran fall_b_{{ tag }} when v(db_{{ tag }})=$&level fall=1 from=$&half
  if fall_a_{{ tag }} < 0 or fall_b_{{ tag }} < 0
    let failed_{{ tag }} = 1
  end
  if fall_a_{{ tag }} < fall_b_{{ tag }}
    let high_{{ tag }} = vid_{{ tag }}
  else
    let low_{{ tag }} = vid_{{ tag }}
  end
{%- endfor %}

  echo "pair step $&step:{% for tag, cell, figure in pairs %} vid_{{ tag }} $&vid_{{ tag }}{% endfor %}"
  let step = step + 1
  destroy all
end
{%- for tag, cell, figure in pairs %}

* Print the offset of {{ cell }}
if failed_{{ tag }}
  echo "{{ cell }}: a drain did not cross the level, no offset"
else
  if low_{{ tag }} > -range and high_{{ tag }} < range
    let {{ figure }} = 1e6 * (low_{{ tag }} + high_{{ tag }}) / 2
    print {{ figure }}
  else
    echo "{{ cell }}: no balance within +-{{ range_mv }} mV, no offset"
  end
end
{%- endfor %}
.endc

.end
