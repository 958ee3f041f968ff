{# Conditions every transient bench of classab_amp shares #}
{% macro conditions(values, timeline, vcm_points, static_inputs=false, input_points=()) -%}
* The supply and the bias ramp from 0{% if not static_inputs %}, and vcm and the inputs with them{% endif %}.
* Each source's dc value is its final one, so the .op sees the final supplies
* with the reset closed.
vdd vdd 0 dc {vdd} pwl(0 0 {{ timeline.ramp_ns }}n {vdd})
{% if static_inputs %}
vcm vcm 0 dc {{ values.vcm | number }}
{% else %}
vcm vcm 0 dc {{ values.vcm | number }} pwl(0 0{% for time_ns, level in vcm_points %} {{ time_ns }}n {{ level | number }}{% endfor %})
{% endif %}
* The bias reference is drawn from vdd, so the supply's current includes it.
ibias vdd ibias dc {{ values.ibias | number }} pwl(0 0 {{ timeline.ramp_ns }}n {{ values.ibias | number }})
{% if static_inputs %}
vinp inp 0 dc {{ values.input_cm | number }}
vinn inn 0 dc {{ values.input_cm | number }}
{% else %}
vinp inp 0 dc {{ values.input_cm | number }} pwl(0 0 {{ timeline.ramp_ns }}n {{ values.input_cm | number }}{% for time_ns, plus, minus in input_points %} {{ time_ns | number }}n {{ plus | number }}{% endfor %})
vinn inn 0 dc {{ values.input_cm | number }} pwl(0 0 {{ timeline.ramp_ns }}n {{ values.input_cm | number }}{% for time_ns, plus, minus in input_points %} {{ time_ns | number }}n {{ minus | number }}{% endfor %})
{% endif %}

* Feedback network and load
csp inp sp {{ values.cs | number }}
csn inn sn {{ values.cs | number }}
cfp sp outn {{ values.cf | number }}
cfn sn outp {{ values.cf | number }}
clp outp 0 {{ values.cload | number }}
cln outn 0 {{ values.cload | number }}

* Reset switches across Cf, closed while the control is high
srp sp outn reset 0 reset_switch
srn sn outp reset 0 reset_switch
vreset reset 0 dc 1 pwl(0 1 {{ timeline.reset_open_ns }}n 1 {{ timeline.reset_open_ns + timeline.edge_ns }}n 0)
.model reset_switch sw vt=0.5 vh=0 ron=1e6 roff=1e15

X1 sp sn outp outn vcm ibias vdd 0 classab_amp
{%- endmacro %}

{% macro analyses(devices, timeline) -%}
* A smaller gmin lets gmin stepping converge at every corner; 1e-15 S passes femtoamperes.
* The 1e14 ohm shunt on every node keeps the .op's homotopy clear of a resistor model's
* overflow, an error that voids the run: without it 2 of 40 mismatch samples had one.
.option gmin=1e-15 rshunt=1e14
.save all
{% for path in devices %}
.save @m.x1.{{ path }}[id]
{% endfor %}

.control
set filetype=binary
op
write op.raw
tran 1n {{ timeline.stop_ns }}n 0 {{ timeline.max_step_ns }}n
write tran.raw
.endc
{%- endmacro %}
