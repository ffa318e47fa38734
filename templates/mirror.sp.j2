Current mirror ratio bench
* Written by iguardmatch.benches from mirror.sp.j2; do not edit.
{%- set mirrors = [("simple", "igm_mirror", 2, "error_pct"),
                   ("cascode", "igm_mirror_cascode", 2, "error_cascode_pct")] %}

* Defaults for a run outside signoff
.param vdd=1.2 iref=5u

* Supply
vsupply vdd 0 {vdd}
{% for tag, cell, ratio, figure in mirrors %}
* Cell {{ cell }}, ratio 1:{{ ratio }}, output held at the voltage of IN
x{{ tag }} in_{{ tag }} out_{{ tag }} 0 0 {{ cell }}
iref_{{ tag }} vdd in_{{ tag }} {iref}
ehold_{{ tag }} hold_{{ tag }} 0 in_{{ tag }} 0 1
vout_{{ tag }} hold_{{ tag }} out_{{ tag }} 0
{% endfor %}
.control
set noinit

* Preset the readings in the constant plot
* A failed op leaves an empty plot, so these values stand and no figure is printed.
let supply = 0
{%- for tag, cell, ratio, figure in mirrors %}
let vin_{{ tag }} = 0
let iout_{{ tag }} = 0
{%- endfor %}

* Read the operating point
op
let supply = v(vdd)
{%- for tag, cell, ratio, figure in mirrors %}
let vin_{{ tag }} = v(in_{{ tag }})
let iin_{{ tag }} = @iref_{{ tag }}[dc]
let iout_{{ tag }} = i(vout_{{ tag }})
{%- endfor %}
{%- for tag, cell, ratio, figure in mirrors %}

* Print the ratio error of {{ cell }}
echo "{{ cell }}: IN at $&vin_{{ tag }} V, output current $&iout_{{ tag }} A"
if supply > 0
  if vin_{{ tag }} > 0 and vin_{{ tag }} < supply
    if iout_{{ tag }} > 0
      let {{ figure }} = 100 * (iout_{{ tag }} / ({{ ratio }} * iin_{{ tag }}) - 1)
      print {{ figure }}
    else
      echo "{{ cell }}: no output current, {{ figure }} not printed"
    end
  else
    echo "{{ cell }}: IN outside 0 to vdd, {{ figure }} not printed"
  end
else
  echo "{{ cell }}: no operating point, {{ figure }} not printed"
end
{%- endfor %}
.endc

.end
