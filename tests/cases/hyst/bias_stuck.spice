* Bandgap stuck at zero current: VBG and IB both at zero
Vbandgap vbgcore 0 0
Bib ibsink 0 I = 0
