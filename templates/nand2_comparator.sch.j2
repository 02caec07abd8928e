v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {{ '{' }}{{ banner }}{{ '}' }} -300 -200 0 0 0.25 0.25 {}
T {Eight-NAND2 comparator in race mode. I3 is NAND(B, F), so A and B sit on the same pin of their gates.} -300 -170 0 0 0.3 0.3 {}
{% for gate in gates %}
C {{ '{' }}{{ gate.symbol }}.sym} {{ gate.x }} {{ gate.y }} 0 0 {name=x{{ gate.name }}}
{% endfor %}
{% for stub in stubs %}
N {{ stub.x1 }} {{ stub.y1 }} {{ stub.x2 }} {{ stub.y2 }} {lab={{ stub.net }}}
C {lab_pin.sym} {{ stub.x2 }} {{ stub.y2 }} 0 {{ stub.flip }} {name=l{{ loop.index }} sig_type=std_logic lab={{ stub.net }}}
{% endfor %}
{% for pin in pins %}
C {{ '{' }}{{ pin.symbol }}.sym} {{ pin.x }} {{ pin.y }} 0 0 {name=p{{ loop.index }} lab={{ pin.net }}}
{% endfor %}
