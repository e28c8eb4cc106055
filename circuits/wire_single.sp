* Estimated wire load on every local net, as the specification gives it
.param cwire=0.15f
