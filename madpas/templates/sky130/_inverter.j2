{{ header }}
{{ ports(symbol, -300, -40) }}
{{ device("nfet", "MN", 0, 100, n.w, n.l, d="y", g="a", s="vss", b="vss") }}
{{ device("pfet", "MP", 0, -100, p.w, p.l, d="y", g="a", s="vdd", b="vdd") }}
