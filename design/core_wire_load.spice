* estimated routing capacitance on a core's RF ports, dropped once the core is drawn
.subckt core_wire_load gp gn dp dn vss
Cgp gp vss 10f
Cgn gn vss 10f
Cdp dp vss 10f
Cdn dn vss 10f
.ends core_wire_load
