{{ header }}
{{ ports("latch", -300, -70) }}

{#- input gate, open while en is high #}
{{ device("nfet", "MN1", 0, 150, logic_n.w, logic_n.l, d="d", g="en", s="s", b="vss") }}
{{ device("pfet", "MP1", 0, -150, logic_p.w, logic_p.l, d="d", g="en_n", s="s", b="vdd") }}

{#- inverters s to qn to q #}
{{ device("nfet", "MN2", 200, 150, logic_n.w, logic_n.l, d="qn", g="s", s="vss", b="vss") }}
{{ device("pfet", "MP2", 200, -150, logic_p.w, logic_p.l, d="qn", g="s", s="vdd", b="vdd") }}
{{ device("nfet", "MN3", 400, 150, logic_n.w, logic_n.l, d="q", g="qn", s="vss", b="vss") }}
{{ device("pfet", "MP3", 400, -150, logic_p.w, logic_p.l, d="q", g="qn", s="vdd", b="vdd") }}

{#- feedback gate, open while en is low #}
{{ device("nfet", "MN4", 600, 150, logic_n.w, logic_n.l, d="q", g="en_n", s="s", b="vss") }}
{{ device("pfet", "MP4", 600, -150, logic_p.w, logic_p.l, d="q", g="en", s="s", b="vdd") }}
