* Ideal bandgap: the sized VBG and a PTAT IB of 1 uA at 175 C
Vbandgap vbgcore 0 {sized_vbg}
Bib ibsink 0 I = 1e-6*(temper + 273.15)/448.15
