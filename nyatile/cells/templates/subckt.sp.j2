* {{ circuit.name }} on {{ circuit.kit.name }}, written by nyatile.cells.spice
.subckt {{ circuit.name }} {{ circuit.ports | join(" ") }}
{% for line in lines -%}
{{ line }}
{% endfor -%}
.ends {{ circuit.name }}
