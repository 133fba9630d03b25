.subckt npath_core a vss
xc a vss cap_cmim w=20u l=20u
.ends npath_core
