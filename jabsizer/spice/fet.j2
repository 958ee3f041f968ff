{# FET instance lines #}
{% macro fet(name, d, g, s, b, model, l, w, fingers) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ model }} L={{ l | number }} W={{ w | number }} mult={{ fingers }} m={{ fingers }}
{%- endmacro %}
