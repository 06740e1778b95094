* Linear stand-ins for xo_core and xo_core_plain, written for tests/test_study_core.py; gbp lets
* BP's source set XOUT's DC level as MP's n-well does, and cgd bridges the pins

* GM 2.0 uS, GDS 0.25 uS, 3 PF AT XIN, 1 PF ACROSS
.subckt xo_core XIN XOUT VCORE VDD VSS BP BN
gmain XOUT VSS XIN VSS 2.0u
rds XOUT VSS 4meg
rf XIN XOUT 1e12
cgs XIN VSS 3p
cgd XIN XOUT 1p
rcore VCORE VSS 1e12
rvdd VDD VSS 1e12
rbp BP VSS 1e12
gbp VSS XOUT VCORE BP 2u
rbn BN VSS 1e12
.ends xo_core

* GM 1.5 uS, GDS 0.4 uS
.subckt xo_core_plain XIN XOUT VCORE VDD VSS BP BN
gmain XOUT VSS XIN VSS 1.5u
rds XOUT VSS 2.5meg
rf XIN XOUT 1e12
rcore VCORE VSS 1e12
rvdd VDD VSS 1e12
rbp BP VSS 1e12
gbp VSS XOUT VCORE BP 2u
rbn BN VSS 1e12
.ends xo_core_plain
