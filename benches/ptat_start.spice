* start for the ptat cell of the macro instance xdut, included by the decks that have
* one: its mirror begins a pmos source-gate voltage below VDD, because from zero current
* the operating point of some mismatch samples failed in every method. ngspice refuses
* this nodeset where the nodes do not exist.
.nodeset v(xdut.xptat.mirror)={vdd-1.03} v(xdut.xptat.cascode)={vdd-1.13}
