{% set symbol = "dly" %}{% set n = delay_n %}{% set p = delay_p %}
{%- include "sky130/_inverter.j2" %}
