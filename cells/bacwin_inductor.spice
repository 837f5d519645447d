* bacwin_inductor: lumped inductor with Q = 10 at 4 GHz
.subckt bacwin_inductor A B l=1n
L1 A MID {l}
R1 MID B {2*3.14159265*4e9*l/10}
.ends bacwin_inductor
