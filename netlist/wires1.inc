* ============================================================================
*  wires1.inc : single wire loads, ring stage and PFD
* ============================================================================
.param wires = 1
