* twice.spice            The DN stage written twice
.subckt cp_dn_stage NBIAS NCAS DN DNB OUT DUM VSS
Cw0 DN NBIAS 1.5e-15
.ends cp_dn_stage

.subckt cp_dn_stage NBIAS NCAS DN DNB OUT DUM VSS
Cw0 DNB NCAS 1.5e-15
.ends cp_dn_stage
