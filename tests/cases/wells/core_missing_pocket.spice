* two capacitors on each well junction, to be summed, in magic's units and with a suffix
C0 PW1 DNW1 1.5e-14
C1 DNW1 PW1 5f
C2 DNW1 VSS 3e-14
C3 VSS DNW1 2f
C4 PW2 DNW2 2e-14
C5 DNW2 VSS 3.2e-14
C6 PW3 DNW3 2e-14
C7 DNW3 VSS 3.2e-14
C9 DNW4 VSS 3.2e-14
C10 ANTP VSS 9f
.ends trsw_core
