* ============================================================================
* wires.spice - estimated wire loads of the column and the rows
* ============================================================================
* The column estimate is the wire of the first extracted slice (BL 6.2 fF,
* SN 6.3 fF, Q 1.6 fF), kept for schematic runs of the split by block. The
* compacted slice has 3.7 fF on SN and 0.3 fF on Q, so the split overstates
* those two nodes. The macro runs the extracted slice, which carries its own
* 5.11 um share of every row line, so
* the row estimates cover only the run from the periphery to the array edge
* (about 40 um of metal at 0.1 fF/um) and the periphery's own lines.

.subckt column_wires BL BLB SN SNB Q VSS
CBL  BL  VSS 6f
CBLB BLB VSS 6f
CSN  SN  VSS 6f
CSNB SNB VSS 6f
CQ   Q   VSS 2f
.ends column_wires

.subckt row_wires WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_N WCLK ISO SAE QRST G GB GD GDB ACLK VSS

* word lines
CWL0  WL0  VSS 3f
CWL1  WL1  VSS 3f
CWL2  WL2  VSS 3f
CWL3  WL3  VSS 3f
CWL4  WL4  VSS 3f
CWL5  WL5  VSS 3f
CWL6  WL6  VSS 3f
CWL7  WL7  VSS 3f
CWL8  WL8  VSS 3f
CWL9  WL9  VSS 3f
CWL10 WL10 VSS 3f
CWL11 WL11 VSS 3f
CWL12 WL12 VSS 3f
CWL13 WL13 VSS 3f
CWL14 WL14 VSS 3f
CWL15 WL15 VSS 3f

* column controls
CPCH  PCH_N VSS 5f
CWCLK WCLK  VSS 5f
CISO  ISO   VSS 5f
CSAE  SAE   VSS 5f
CQRST QRST  VSS 5f

* latch controls and gated clock
CG    G     VSS 5f
CGB   GB    VSS 5f
CGD   GD    VSS 15f
CGDB  GDB   VSS 15f
CACLK ACLK  VSS 5f
.ends row_wires
