* ============================================================================
* settled_start.inc   Column pixels started at their reset operating point
* ============================================================================

* The operating point is taken with every row reset asserted and PRST held
* off, which is where the startup bench shows a started pixel to settle. The
* start-up preset would leave the filter node tens of millivolts away for
* tens of microseconds. Include after column_drive.inc, in place of the
* bench's own PRST connection.
.ic v(rst0)={vdd} v(rst1)={vdd} v(rst2)={vdd} v(rst3)={vdd}
rprst   prst_a 0 1k
rprstlo prst   0 1k
