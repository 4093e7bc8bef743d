* Supply rejection: AC from vdd to out at codes 0, 512 and 1023, 10 pF load
.include ../circuits/dac10.spice
.include fixture.spice
.include fixture_trim.spice
.include fixture_code.spice

xdut vdd dvdd 0 vref vcm vret ibias pd out
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3 trim3_0 trim3_1 trim3_2 trim3_3
+ trim4_0 trim4_1 trim4_2 trim4_3 trim5_0 trim5_1 trim5_2 trim5_3 trim6_0 trim6_1 trim6_2 trim6_3
+ trim7_0 trim7_1 trim7_2 trim7_3
+ offset5 offset4 offset3 offset2 offset1 offset0
+ dac10

* The ripple rides on the supply source itself, so vdd keeps its DC value and every block on vdd
* (shifters, decoder, drivers, op-amp) sees it. Rejection is -20 log10 |v(out) / v(vdd)|, and
* 0.1 Hz stands for DC. The worst figure is taken over the sweep, which ends at 1 MHz.
.control
set wr_singlescale
let worst_db = 1e9

foreach code 0 512 1023
  alterparam code = $code
  reset
  alter vsupply acmag = 1
  ac dec 20 0.1 1meg
  let rejection = -db(v(out) / v(vdd))
  let frequency_hz = real(frequency)
  let worst = vecmin(rejection)
  let index = 0
  let at = 0
  while index < length(rejection)
    if rejection[index] eq worst
      let at = frequency_hz[index]
    end
    let index = index + 1
  end
  wrdata supply_rejection_{$code}.txt rejection
  let dc = rejection[0]
  echo "dc_{$code}_db = $&dc"
  echo "worst_{$code}_db = $&worst"
  echo "worst_{$code}_hz = $&at"
  if worst < worst_db
    let worst_db = worst
  end
end

print worst_db
.endc
.end
