* Bandgap with VBG up and no IB
Vbandgap vbgcore 0 1.2
Bib ibsink 0 I = 0
