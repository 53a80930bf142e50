* Start-up run: constant load with 0.2 V of compliance, 200 us from enable, figures from startup_post.py
VSENSE vout load 0
BLOAD load 0 i = {iload} * min(1, max(v(load), 0) / 0.2)

.control
set num_threads=1
set filetype=ascii
save v(vout) v(en_in) v(done) v(fast) v(xdut.vfilt) v(xdut.ss) v(xdut.fb) v(cal) i(VA1) i(VIN) v(aon)
tran 50n 204u 0 50n uic
write startup.raw v(vout) v(en_in) v(done) v(fast) v(xdut.vfilt) v(xdut.ss) v(xdut.fb) v(cal) i(VA1) i(VIN) v(aon)
.endc
