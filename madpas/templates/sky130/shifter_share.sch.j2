{% set symbol = "shifter_share" %}{% set cg = cg_share %}
{%- include "sky130/_shifter.j2" %}
