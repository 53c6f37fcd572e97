end.().output("Gat.a3", "Min. GatPoly width for channel length of 3.3 V NFET = 0.4S")
