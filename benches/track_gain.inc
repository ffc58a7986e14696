* Track gain against the source at each tone

compose multiples values 1 2 3 4 5 6 7 8 10 12 14 16 20
let gains = vector(13)
let index = 0
while index < 13
  let omega_k = 2*pi*fundamental*multiples[index]
  let across_s = across*sin(omega_k*time)
  let across_c = across*cos(omega_k*time)
  let source_s = source*sin(omega_k*time)
  let source_c = source*cos(omega_k*time)
  meas tran a_s integ across_s from=$&start to=$&stop
  meas tran a_c integ across_c from=$&start to=$&stop
  meas tran s_s integ source_s from=$&start to=$&stop
  meas tran s_c integ source_c from=$&start to=$&stop
  let gains[index] = sqrt(a_s^2 + a_c^2)/sqrt(s_s^2 + s_c^2)
  let index = index + 1
end

* first fall below -3 dB from the gain at the lowest tone, interpolated in log frequency
let reference = gains[0]
let bandwidth = 0
let index = 1
while index < 13
  let relative = 20*log10(gains[index]/reference)
  let frequency = fundamental*multiples[index]/1e6
  echo "$&frequency MHz: $&relative dB"
  if bandwidth = 0
    if relative < -3.0103
      let previous = 20*log10(gains[index-1]/reference)
      let low = log10(fundamental*multiples[index-1]/1e6)
      let high = log10(frequency)
      let bandwidth = 10^(low + (high - low)*(-3.0103 - previous)/(relative - previous))
    end
  end
  let index = index + 1
end
if bandwidth > 0
  echo "bw_mhz = $&bandwidth"
else
  echo "track gain stays within 3 dB up to 2500 MHz"
end
