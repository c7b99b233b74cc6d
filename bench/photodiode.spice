.subckt photodiode in drive
idark 0 drive 1n
cpd drive 0 0.49p
rs drive in 50
.ends photodiode
