* Small subcircuits for tests/test_junctions.py: known answers of the junction rule (docs/interfaces.md, Junction
* areas). No junction terms here: the test writes them and compares with its own expected lines.
* a two-high nmos stack: m is shared (two nmos source/drain terminals, a gate-free wire capacitor)
.subckt stack2 a b y vss
Nt y a m vss nmos_lvt l=20n nfin=2
Nb m b vss vss nmos_lvt l=20n nfin=4
Cm m vss {0.15f*wload}
.ends stack2
* an inverter: y joins an nmos and a pmos drain and is a port
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=3
Nn y a vss vss nmos_lvt l=20n nfin=1
.ends inv
* a pmos stack with an expression nfin; its inner node also drives a gate (allowed)
.subckt pstack a b y vdd w=1
Nu p a vdd vdd pmos_lvt l=20n nfin={2*w}
Nl y b p vdd pmos_lvt l=20n nfin={2*w}
Ng y p vdd vdd pmos_lvt l=20n nfin=1
.ends pstack
* a transmission gate into an internal node: x joins an nmos and a pmos source (not shared)
.subckt tgate a en enb q vdd vss
Ntn a en x vss nmos_lvt l=20n nfin=2
Ntp a enb x vdd pmos_lvt l=20n nfin=2
Ni q x vss vss nmos_lvt l=20n nfin=1
.ends tgate
* a two-high stack whose inner node is a port (not shared)
.subckt portstack a b m y vss
Nt y a m vss nmos_lvt l=20n nfin=2
Nb m b vss vss nmos_lvt l=20n nfin=2
.ends portstack
* inner nodes that are not shared: one with a resistor, one with three source/drain terminals
.subckt notshared a b c y vss
Nt y a r vss nmos_lvt l=20n nfin=1
Nb r b vss vss nmos_lvt l=20n nfin=1
Rr r vss {1k*rscale}
Nu y a t vss nmos_lvt l=20n nfin=1
Nv t b vss vss nmos_lvt l=20n nfin=1
Nw t c vss vss nmos_lvt l=20n nfin=1
.ends notshared
