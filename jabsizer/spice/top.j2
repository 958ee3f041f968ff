{# classab_amp's instances; ctrl names the net that the level shifters' Ip gates sit on #}
{% macro body(ctrl) -%}
XBIAS ibias vss bias
XIN inp inn xp xn ibias vdd vss input_stage
XLSP xp gp {{ ctrl }} ibias vdd vss level_shifter
XLSN xn gn {{ ctrl }} ibias vdd vss level_shifter
XOUTP xp gp outp vdd vss output_stage
XOUTN xn gn outn vdd vss output_stage
XCMFB outp outn vcm vctrl cm ibias vdd vss cmfb
XCOMP xp xn outp outn cm vss compensation
XSTART cm xp xn vdd vss startup
{%- endmacro %}
