* Source and drain junctions of one fin
* The kit's BSIM-CMG cards leave ASEJ, ADEJ, PSEJ and PDEJ at zero, so every device writes
* nfin times these. A source or drain of one fin is the fin's width (7 nm, rule FIN.W.1) by the
* space between two gates (54 nm pitch less the 20 nm gate, rules GATE.S.1 and GATE.W.1), from
* sections 3.3 and 3.4 of the ASAP7 design rule manual. No diffusion is taken as shared.
.param junction_area=2.38e-16 junction_perimeter=8.2e-8
