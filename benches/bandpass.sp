* Band-pass response from in3 to node 1 at the trimmed code
* figures: f0_mhz gain_peak_db points
.include frontend.inc

* source, 1 kOhm a pin at the core's common mode
vsp sp vcore dc 0 ac 0.5
vsn sn vcore dc 0 ac -0.5
rsp sp in3p 1k
rsn sn in3n 1k

.control
set num_threads=1
* @trim-bisect (v(out1p)-v(out1n))/(v(in3p)-v(in3n))

* sweep at the trimmed code
ac dec 100 1meg 50meg
let h = (v(out1p)-v(out1n))/(v(in3p)-v(in3n))
let gain_db = db(h)
let him = imag(h)
let freq_mhz = real(frequency)/1e6
meas ac f0 when him=0 from=3meg to=30meg
meas ac gpk max gain_db from=1meg to=50meg
let f0_mhz = f0/1e6
echo "figure f0_mhz = $&f0_mhz"
echo "figure gain_peak_db = $&gpk"

* write the response into the run folder
let count = length(freq_mhz)
echo "freq_mhz,gain_db" > bandpass.csv
let index = 0
while index < count
  let x = freq_mhz[index]
  let y = gain_db[index]
  echo "$&x,$&y" >> bandpass.csv
  let index = index + 1
end
echo "figure points = $&count"
.endc
.end
