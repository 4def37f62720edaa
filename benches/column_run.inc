* ============================================================================
* column_run.inc   Column run and the waveforms that column_post.py reads
* ============================================================================

.control
set num_threads=1
save v(xcol.thr_l) v(xcol.latch_l) v(hit) v(xcol.hit_n) i(vmeter) v(xcol.xlat.op) v(xcol.xlat.on)
tran 50p 4050n 0 250p
let split = v(xcol.xlat.op) - v(xcol.xlat.on)
set wr_singlescale
set wr_vecnames
wrdata column.dat v(xcol.thr_l) v(xcol.latch_l) split v(hit) v(xcol.hit_n) i(vmeter)
.endc
.end
