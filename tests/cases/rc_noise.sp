* rc_noise: resistor into 50 fF, known kT/C answer for the noise measurement

* options
.temp 26.85
.param rtest=100k

* sources
vin in 0 dc 0 ac 1

* circuit
r1 in out {rtest}
c1 out 0 50f

* control
.control
set num_threads=1
set sqrnoise
noise v(out) vin dec 20 1k 10g
let total = onoise_total
echo "onoise_total = $&total" > noise_result.txt
ac lin 1 1k 1k
let gain = mag(v(out))
echo "gain = $&gain" >> noise_result.txt
quit
.endc
.end
