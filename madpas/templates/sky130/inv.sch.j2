{% set symbol = "inv" %}{% set n = logic_n %}{% set p = logic_p %}
{%- include "sky130/_inverter.j2" %}
