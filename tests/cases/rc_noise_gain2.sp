* rc_noise_gain2: resistor into 50 fF behind a gain of 2, so the referred figure halves

* options
.temp 26.85

* sources
vin in 0 dc 0 ac 1

* circuit
egain drive 0 in 0 2
r1 drive out 100k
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
