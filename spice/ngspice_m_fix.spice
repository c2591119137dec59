* ngspice m workaround for the kit's fixed-width res_high_po
* ngspice passes the m of an instance down into a subcircuit only for subcircuits that some line of the
* deck places with m itself. The kit's wrappers (sky130_fd_pr__res_high_po_0p69 and _0p35) place
* sky130_fd_pr__res_high_po without m, so a ladder of `units` parallel copies would simulate as one.
* This idle resistor, both ends on ground, places it with m and so turns the pass on for every deck.
xres_m_fix 0 0 0 sky130_fd_pr__res_high_po w=0.69 l=1 m=1
