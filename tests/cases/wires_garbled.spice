.subckt gigota INP VSS
C0 INP VSS about 3f
.ends
