{{ header }}
{{ ports("nand2", -300, -50) }}
{{ device("nfet", "MNA", 0, 0, driver_n.w, driver_n.l, d="y", g="a", s="m", b="vss") }}
{{ device("nfet", "MNB", 0, 200, driver_n.w, driver_n.l, d="m", g="b", s="vss", b="vss") }}
{{ device("pfet", "MPA", 0, -200, driver_p.w, driver_p.l, d="y", g="a", s="vdd", b="vdd") }}
{{ device("pfet", "MPB", 200, -200, driver_p.w, driver_p.l, d="y", g="b", s="vdd", b="vdd") }}
