* Doubled wire load on every local net, for the margin run of make wires
.param cwire=0.30f
