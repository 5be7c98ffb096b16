{# title line, corner, netlist, temperature and supplies shared by every template #}
* emberlib {{ title }}
.lib {{ libraries.mos }}
.lib {{ libraries.res }}
.lib {{ libraries.cap }}
.include {{ netlist }}
.temp {{ corner.temp }}
vdd vdd 0 {{ vdd }}
vss vss 0 0
