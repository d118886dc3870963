* column_garbled.spice - a column whose line capacitor has no plain value
.subckt column WL15 SAE ISO VSS
C0 SAE VSS {csae}
.ends column
