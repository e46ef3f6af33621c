* The cells of bench wake
.include "probes_extracted.spice"
