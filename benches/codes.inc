* codes.inc: C1 = table(C2) at the codes that the plain benches drive.
* GENERATED FILE, do not edit: written by scripts/c1_table.py with rtl/c1_table.svh
* (C_par 119.458 fF, detector 139 fF, C_bp 30.6 pF).
.param c1_full=28 c1_m8=17 c1_least=7
