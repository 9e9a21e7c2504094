* codes.inc: C1 = table(C2) at the codes that the plain benches drive.
* GENERATED FILE, do not edit: written by scripts/c1_table.py with rtl/c1_table.svh
* (C_par 119.963 fF, detector 248 fF, C_bp 30.6 pF).
.param c1_full=28 c1_m8=14 c1_least=7
