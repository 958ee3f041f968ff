{# Cards every bench of the amplifier opens with #}
{% macro corner_cards(model_lines, temp) -%}
{% for line in model_lines %}
{{ line }}
{% endfor %}
.temp {{ temp | number }}
* A smaller gmin lets gmin stepping converge at every corner; 1e-15 S passes femtoamperes.
.option gmin=1e-15
{%- endmacro %}

{% macro supplies(vdd, vcm, ibias, input_cm, inp, inn) -%}
vdd vdd 0 dc {{ vdd | number }}
vcm vcm 0 dc {{ vcm | number }}
* The bias reference is drawn from vdd, so the supply's current includes it.
ibias vdd ibias dc {{ ibias | number }}
vinp {{ inp }} 0 dc {{ input_cm | number }}
vinn {{ inn }} 0 dc {{ input_cm | number }}
{%- endmacro %}

{# The AC benches' network: sources ip0 and in0, summing nodes sp and sn, outputs outp and outn #}
{% macro feedback_network(cs, cf, cload) -%}
csp ip0 sp {{ cs | number }}
csn in0 sn {{ cs | number }}
cfp sp outn {{ cf | number }}
cfn sn outp {{ cf | number }}
rfp sp outn 1e9
rfn sn outp 1e9
clp outp 0 {{ cload | number }}
cln outn 0 {{ cload | number }}
{%- endmacro %}
