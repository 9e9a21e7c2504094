* codes.inc: C1 = table(C2) at the codes that the plain benches drive.
* GENERATED FILE, do not edit: written by scripts/c1_table.py with rtl/c1_table.svh
* (C_par 154.634 fF, detector 248 fF, C_bp 30.6 pF).
.param c1_full=20 c1_m8=12 c1_least=6
