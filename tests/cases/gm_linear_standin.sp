* Linear stand-ins for xo_core and xo_core_plain, with gm and gds values chosen for the gm bench test;
* gbp lets BP's source set XOUT's DC level as MP's n-well does, so that the bench's servo finds a balance

* GM 2.0 uS, GDS 0.25 uS
.subckt xo_core XIN XOUT VCORE VDD VSS BP BN
gmain XOUT VSS XIN VSS 2.0u
rds XOUT VSS 4meg
rf XIN XOUT 1e12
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
