v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {{ '{' }}{{ banner }}{{ '}' }} -360 -420 0 0 0.25 0.25 {}
T {Conventional double-tail comparator. CLK evaluates through Mtail1 and Mtail2 (on CLKB); MR1 and MR2 hold both outputs low while fn and fp are precharged.} -360 -390 0 0 0.3 0.3 {}
{% for device in devices %}
C {sky130_fd_pr/{{ device.symbol }}.sym} {{ device.x }} {{ device.y }} 0 0 {name={{ device.name }}
L={{ device.l }}
W={{ device.w }}
nf={{ device.nf }}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={{ device.symbol }}
spiceprefix=X
}
{% endfor %}
{% for stub in stubs %}
N {{ stub.x1 }} {{ stub.y1 }} {{ stub.x2 }} {{ stub.y2 }} {lab={{ stub.net }}}
C {lab_pin.sym} {{ stub.x2 }} {{ stub.y2 }} 0 {{ stub.flip }} {name=l{{ loop.index }} sig_type=std_logic lab={{ stub.net }}}
{% endfor %}
{% for pin in pins %}
C {{ '{' }}{{ pin.symbol }}.sym} {{ pin.x }} {{ pin.y }} 0 0 {name=p{{ loop.index }} lab={{ pin.net }}}
{% endfor %}
