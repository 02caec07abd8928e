{% block title %}{% endblock %}
{% if banner %}
* {{ banner }}
{% endif %}

* include
{{ models }}
.include {{ netlist }}
{% if column_netlist %}
.include {{ column_netlist }}
{% endif %}
{% if temp is not none %}
.temp {{ temp }}
{% endif %}

* options
* KLU solves the extracted netlists in about two thirds of the time of ngspice's own
* sparse solver.
.option method=gear klu
{% for line in options %}
{{ line }}
{% endfor %}

* parameters
.param vdd={{ vdd }}
{% block parameters %}
.param vcm=0.9
.param cload=10f
{% endblock %}

* clock phases, between 50% crossings
{% for parameter, value in phases %}
.param {{ parameter }}={{ value }}
{% endfor %}
.param tper='{{ period }}'
{% block body %}{% endblock %}
