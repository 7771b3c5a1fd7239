{{ header }}
{{ ports("nor3", -300, -60) }}
{{ device("nfet", "MNA", 0, 300, logic_n.w, logic_n.l, d="y", g="a", s="vss", b="vss") }}
{{ device("nfet", "MNB", 200, 300, logic_n.w, logic_n.l, d="y", g="b", s="vss", b="vss") }}
{{ device("nfet", "MNC", 400, 300, logic_n.w, logic_n.l, d="y", g="c", s="vss", b="vss") }}
{{ device("pfet", "MPA", 0, -200, logic_p.w, logic_p.l, d="m1", g="a", s="vdd", b="vdd") }}
{{ device("pfet", "MPB", 0, -50, logic_p.w, logic_p.l, d="m2", g="b", s="m1", b="vdd") }}
{{ device("pfet", "MPC", 0, 100, logic_p.w, logic_p.l, d="y", g="c", s="m2", b="vdd") }}
