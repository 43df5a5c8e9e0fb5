* ============================================================================
*  wires2.inc : doubled wire loads, ring stage and PFD
* ============================================================================
.param wires = 2
