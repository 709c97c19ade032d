// ==============================================================================
// final_garbled.v                   final netlist cut off before any instance
// ==============================================================================

module block_case (ack, out, req);
 input ack;
