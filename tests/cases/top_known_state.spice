* operating point of xdut.xreg at the words, written by tools/top_netlist.py from tests/cases/top_known.json
.nodeset v(xdut.xreg.stage)={0.05+(vdd-0.1)*(1-bit(qw,0))}
.nodeset v(xdut.xreg.n8)={resetting*(0.05)+(1-resetting)*(0.05+(vdd-0.1)*(1-bit(qw,0)))}
.nodeset v(xdut.xreg.n9)={vdd-0.05}
.nodeset v(xdut.xreg.n10)={0.05+(vdd-0.1)*(1-bit(qw,1))}
.nodeset v(xdut.xreg.x2.m)={resetting*(vdd-0.05)+(1-resetting)*(0.05+(vdd-0.1)*bit(qw,0))} v(xdut.xreg.x2.s)={resetting*(0.05)+(1-resetting)*(0.05+(vdd-0.1)*(1-bit(qw,0)))}
.nodeset v(xdut.xreg.x6.m)={resetting*(vdd-0.05)+(1-resetting)*(0.05+(vdd-0.1)*(1-bit(qw,1)))} v(xdut.xreg.x6.s)={resetting*(0.05)+(1-resetting)*(0.05+(vdd-0.1)*bit(qw,1))}
bkeep_x2_m xdut.xreg.x2.m 0 i=holding*(v(xdut.xreg.x2.m)-vdd*bit(qw,0))/5000
bkeep_x2_s xdut.xreg.x2.s 0 i=holding*(v(xdut.xreg.x2.s)-vdd*(1-bit(qw,0)))/5000
bkeep_x6_m xdut.xreg.x6.m 0 i=holding*(v(xdut.xreg.x6.m)-vdd*(1-bit(qw,1)))/5000
bkeep_x6_s xdut.xreg.x6.s 0 i=holding*(v(xdut.xreg.x6.s)-vdd*bit(qw,1))/5000
