{% set symbol = "drv" %}{% set n = driver_n %}{% set p = driver_p %}
{%- include "sky130/_inverter.j2" %}
