* ideal remainder of every pocket: 20 fF plus 1 fF for each pocket number from p-well to deep n-well,
* 30 fF from deep n-well to substrate
.subckt sw_wells PW1 DNW1 PW2 DNW2 PW3 DNW3 PW4 DNW4 PW5 DNW5 PW6 DNW6 PW7 DNW7 PW8 DNW8 PW9 DNW9 PW10 DNW10 VSS
cpw1 PW1 DNW1 21f
cpw2 PW2 DNW2 22f
cpw3 PW3 DNW3 23f
cpw4 PW4 DNW4 24f
cpw5 PW5 DNW5 25f
cpw6 PW6 DNW6 26f
cpw7 PW7 DNW7 27f
cpw8 PW8 DNW8 28f
cpw9 PW9 DNW9 29f
cpw10 PW10 DNW10 30f
cdnw1 DNW1 VSS 30f
cdnw2 DNW2 VSS 30f
cdnw3 DNW3 VSS 30f
cdnw4 DNW4 VSS 30f
cdnw5 DNW5 VSS 30f
cdnw6 DNW6 VSS 30f
cdnw7 DNW7 VSS 30f
cdnw8 DNW8 VSS 30f
cdnw9 DNW9 VSS 30f
cdnw10 DNW10 VSS 30f
.ends sw_wells
