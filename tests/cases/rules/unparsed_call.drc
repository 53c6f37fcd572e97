end.().output(rule_name, "Min. GatPoly width for channel length of 3.3 V NFET = 0.45")
