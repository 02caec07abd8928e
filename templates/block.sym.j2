v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 {{ -half_width }} {{ -half_height }} {{ half_width }} {{ -half_height }} {}
L 4 {{ half_width }} {{ -half_height }} {{ half_width }} {{ half_height }} {}
L 4 {{ half_width }} {{ half_height }} {{ -half_width }} {{ half_height }} {}
L 4 {{ -half_width }} {{ half_height }} {{ -half_width }} {{ -half_height }} {}
{% for pin in pins %}
L 4 {{ pin.x }} {{ pin.y }} {{ pin.edge_x }} {{ pin.edge_y }} {}
B 5 {{ pin.x - 2.5 }} {{ pin.y - 2.5 }} {{ pin.x + 2.5 }} {{ pin.y + 2.5 }} {name={{ pin.name }} dir={{ pin.direction }}}
T {{ '{' }}{{ pin.name }}{{ '}' }} {{ pin.text_x }} {{ pin.text_y }} 0 {{ pin.text_flip }} 0.2 0.2 {}
{% endfor %}
T {@symname} {{ -half_width + 5 }} {{ -half_height - 20 }} 0 0 0.25 0.25 {}
T {@name} {{ -half_width + 5 }} {{ half_height + 5 }} 0 0 0.25 0.25 {}
T {{ '{' }}{{ banner }}{{ '}' }} {{ -half_width }} {{ half_height + 30 }} 0 0 0.15 0.15 {layer=8}
