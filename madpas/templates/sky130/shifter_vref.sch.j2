{% set symbol = "shifter_vref" %}{% set cg = cg_vref %}
{%- include "sky130/_shifter.j2" %}
