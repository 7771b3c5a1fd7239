{{ header }}
{{ ports(symbol, -300, -30) }}
{{ device("cap", "CG", 0, 0, cg.w, cg.l, c0="g", c1="x") }}
{{ device("cap", "CH", 0, 200, ch.w, ch.l, c0="h", c1="y") }}
{{ device("pfet", "MG", 200, 0, keeper_p.w, keeper_p.l, d="g", g="h", s="vref", b="vref") }}
{{ device("pfet", "MH", 200, 200, keeper_p.w, keeper_p.l, d="h", g="g", s="vref", b="vref") }}
