* ============================================================================
* wires.spice - estimated wire loads of the column and the rows
* ============================================================================
* Each bitline gets 15 fF of wire, which with the 16 access drains and the
* periphery on it comes to the plan's 25 fF. These are estimates, kept until
* the column is drawn and extracted.

.subckt column_wires BL BLB SN SNB Q VSS
CBL  BL  VSS 15f
CBLB BLB VSS 15f
CSN  SN  VSS 2f
CSNB SNB VSS 2f
CQ   Q   VSS 5f
.ends column_wires

.subckt row_wires WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_N WCLK ISO SAE QRST G GB GD GDB ACLK VSS

* word lines
CWL0  WL0  VSS 10f
CWL1  WL1  VSS 10f
CWL2  WL2  VSS 10f
CWL3  WL3  VSS 10f
CWL4  WL4  VSS 10f
CWL5  WL5  VSS 10f
CWL6  WL6  VSS 10f
CWL7  WL7  VSS 10f
CWL8  WL8  VSS 10f
CWL9  WL9  VSS 10f
CWL10 WL10 VSS 10f
CWL11 WL11 VSS 10f
CWL12 WL12 VSS 10f
CWL13 WL13 VSS 10f
CWL14 WL14 VSS 10f
CWL15 WL15 VSS 10f

* column controls
CPCH  PCH_N VSS 20f
CWCLK WCLK  VSS 20f
CISO  ISO   VSS 20f
CSAE  SAE   VSS 20f
CQRST QRST  VSS 15f

* latch controls and gated clock
CG    G     VSS 5f
CGB   GB    VSS 5f
CGD   GD    VSS 15f
CGDB  GDB   VSS 15f
CACLK ACLK  VSS 5f
.ends row_wires
