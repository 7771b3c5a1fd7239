{{ header }}
{{ ports("madpas_dac2c", -400, -100) }}

{#- clock generator #}
{{ cell("inv", "Xck", 0, 0, a="clk", y="clk_n", vdd="vdd", vss="vss") }}
{{ cell("nor2", "Xa0", 200, -100, a="clk_n", b="fb_b", y="a0", vdd="vdd", vss="vss") }}
{{ cell("inv", "Xa1", 400, -100, a="a0", y="a1", vdd="vdd", vss="vss") }}
{{ cell("inv", "Xa2", 600, -100, a="a1", y="phi_a", vdd="vdd", vss="vss") }}
{{ cell("inv", "Xa3", 800, -100, a="phi_a", y="phi_a_n", vdd="vdd", vss="vss") }}
{{ cell("dly", "Xa4", 1000, -100, a="phi_a_n", y="fb_a", vdd="vdd", vss="vss") }}
{{ cell("nor2", "Xb0", 200, 100, a="clk", b="fb_a", y="b0", vdd="vdd", vss="vss") }}
{{ cell("inv", "Xb1", 400, 100, a="b0", y="b1", vdd="vdd", vss="vss") }}
{{ cell("inv", "Xb2", 600, 100, a="b1", y="phi_b", vdd="vdd", vss="vss") }}
{{ cell("inv", "Xb3", 800, 100, a="phi_b", y="phi_b_n", vdd="vdd", vss="vss") }}
{{ cell("dly", "Xb4", 1000, 100, a="phi_b_n", y="fb_b", vdd="vdd", vss="vss") }}

{#- input latches, closed while phi_b is low #}
{{ cell("latch", "Xld", 0, 400, d="d", q="dl", qn="dl_n", en="phi_b", en_n="phi_b_n", vdd="vdd", vss="vss") }}
{{ cell("latch", "Xls", 0, 600, d="swap", q="sl", qn="sl_n", en="phi_b", en_n="phi_b_n", vdd="vdd", vss="vss") }}
{{ cell("latch", "Xlr", 0, 800, d="rst", q="rl", qn="rl_n", en="phi_b", en_n="phi_b_n", vdd="vdd", vss="vss") }}

{#- steering #}
{{ cell("nor3", "Xca", 300, 400, a="dl_n", b="sl", c="rl", y="ca", vdd="vdd", vss="vss") }}
{{ cell("nor3", "Xcb", 300, 600, a="dl_n", b="sl_n", c="rl", y="cb", vdd="vdd", vss="vss") }}
{{ cell("nor2", "Xta", 300, 800, a="dl", b="sl", y="t_a", vdd="vdd", vss="vss") }}
{{ cell("nor2", "Xtb", 300, 1000, a="dl", b="sl_n", y="t_b", vdd="vdd", vss="vss") }}
{{ cell("nor2", "Xza", 500, 800, a="rl", b="t_a", y="za_n", vdd="vdd", vss="vss") }}
{{ cell("nor2", "Xzb", 500, 1000, a="rl", b="t_b", y="zb_n", vdd="vdd", vss="vss") }}
{{ cell("nor2", "Xgza", 700, 800, a="a1", b="za_n", y="gz_a", vdd="vdd", vss="vss") }}
{{ cell("nor2", "Xgzb", 700, 1000, a="a1", b="zb_n", y="gz_b", vdd="vdd", vss="vss") }}
{{ cell("nand2", "Xxa", 500, 400, a="phi_a", b="ca", y="xa", vdd="vdd", vss="vss") }}
{{ cell("nand2", "Xxb", 500, 600, a="phi_a", b="cb", y="xb", vdd="vdd", vss="vss") }}

{#- shifter and switch drivers #}
{{ cell("drv", "Xdxs", 1300, 400, a="phi_b", y="xs", vdd="vdd", vss="vss") }}
{{ cell("drv", "Xdys", 1300, 550, a="phi_a", y="ys", vdd="vdd", vss="vss") }}
{{ cell("drv", "Xdya", 1300, 700, a="phi_b", y="ya", vdd="vdd", vss="vss") }}
{{ cell("drv", "Xdyb", 1300, 850, a="phi_b", y="yb", vdd="vdd", vss="vss") }}
{{ cell("drv", "Xdsn", 1300, 1000, a="b1", y="sn", vdd="vdd", vss="vss") }}

{#- shifters #}
{{ cell("shifter_vref", "Xsa", 1600, 400, x="xa", y="ya", g="ga", vref="vref") }}
{{ cell("shifter_vref", "Xsb", 1600, 600, x="xb", y="yb", g="gb", vref="vref") }}
{{ cell("shifter_share", "Xss", 1600, 800, x="xs", y="ys", g="gs", vref="vref") }}

{#- switches #}
{{ device("pfet", "MVA", 2000, 400, vref_p.w * vref_p.nf, vref_p.l, vref_p.nf, d="top_a", g="ga", s="vref", b="vref") }}
{{ device("pfet", "MVB", 2200, 400, vref_p.w * vref_p.nf, vref_p.l, vref_p.nf, d="out", g="gb", s="vref", b="vref") }}
{{ device("nfet", "MZA", 2000, 600, vss_n.w * vss_n.nf, vss_n.l, vss_n.nf, d="top_a", g="gz_a", s="vss", b="vss") }}
{{ device("nfet", "MZB", 2200, 600, vss_n.w * vss_n.nf, vss_n.l, vss_n.nf, d="out", g="gz_b", s="vss", b="vss") }}
{{ device("nfet", "MSN", 2000, 800, share_n.w * share_n.nf, share_n.l, share_n.nf, d="top_a", g="sn", s="out", b="vss") }}
{{ device("pfet", "MSP", 2200, 800, share_p.w * share_p.nf, share_p.l, share_p.nf, d="top_a", g="gs", s="out", b="vref") }}

{#- load dummy on top_a, matching the input on out #}
{{ device("cap", "CLD", 2000, 1000, load_c.w, load_c.l, c0="top_a", c1="vss") }}

{#- plate capacitors, top plate first #}
{%- for index in range(1, unit.count + 1) %}
{{ device("cap", "C11_" ~ index, 2400 + 100 * index, 400, unit.w, unit.l, c0="top_a", c1="vss") }}
{%- endfor %}
{%- for index in range(1, unit.count + 1) %}
{{ device("cap", "C12_" ~ index, 2400 + 100 * index, 600, unit.w, unit.l, c0="out", c1="vss") }}
{%- endfor %}

{#- ring dummies go here once LVS of the array is settled, as instances with both plates on vss, from a count in [dummy] #}
{%- if dummy.count is defined %}
{%- for index in range(1, dummy.count + 1) %}
{{ device("cap", "CD_" ~ index, 2400 + 100 * index, 800, dummy.w, dummy.l, c0="vss", c1="vss") }}
{%- endfor %}
{%- endif %}
