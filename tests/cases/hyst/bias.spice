* Ideal bandgap: 1.2 V and a PTAT IB of 1 uA at 175 C
Vbandgap vbgcore 0 1.2
Bib ibsink 0 I = 1e-6*(temper + 273.15)/448.15
