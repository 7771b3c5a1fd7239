{{ header }}
{{ ports("nor2", -300, -50) }}
{{ device("nfet", "MNA", 0, 200, logic_n.w, logic_n.l, d="y", g="a", s="vss", b="vss") }}
{{ device("nfet", "MNB", 200, 200, logic_n.w, logic_n.l, d="y", g="b", s="vss", b="vss") }}
{{ device("pfet", "MPA", 0, -200, logic_p.w, logic_p.l, d="m", g="a", s="vdd", b="vdd") }}
{{ device("pfet", "MPB", 0, 0, logic_p.w, logic_p.l, d="y", g="b", s="m", b="vdd") }}
