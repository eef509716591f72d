* ideal remainder of every pocket: 20 fF from p-well to deep n-well, 30 fF from deep n-well to substrate
.subckt sw_wells PW1 DNW1 PW2 DNW2 PW3 DNW3 PW4 DNW4 VSS
cpw1 PW1 DNW1 20f
cpw2 PW2 DNW2 20f
cpw3 PW3 DNW3 20f
cpw4 PW4 DNW4 20f
cdnw1 DNW1 VSS 30f
cdnw2 DNW2 VSS 30f
cdnw3 DNW3 VSS 30f
cdnw4 DNW4 VSS 30f
.ends sw_wells
