Sampled noise of the input sampler while tracking

vdd vdd 0 {vdd}

* input through the source resistance
vsrc src 0 dc 0.1 ac 1
rsrc src vin 10k

* track held high through a kit buffer
vtrack tracksrc 0 {vdd}
xbtrack track tracksrc vdd 0 sg13g2_buf_1

* ramp block for the comparator bias, reset so that vramp sits at vss
iref iref 0 2u
vrst rstsrc 0 {vdd}
xbrst rst rstsrc vdd 0 sg13g2_buf_1
xramp vdd 0 iref ibias 0 0 0 0 0 rst vramp ramp

* comparator awake, as while the sampler tracks
vsleep sleepsrc 0 pwl(0 0 1 0)
xbsleep sleep sleepsrc vdd 0 sg13g2_buf_1

* sampler loaded by the comparator input
xdut vdd 0 vin vhold track sampler
xcmp vdd 0 vhold vramp ibias sleep cmpout comparator
xbcmp cmpload cmpout vdd 0 sg13g2_buf_1

.control
set num_threads=1

* integrate over all frequency at both ends of the input range
* The whole tracking noise on vhold is what the hold edge samples.
let worst = 0
foreach level 0.1 0.35
  alter vsrc dc=$level
  noise v(vhold) vsrc dec 20 1 100G
  let total = onoise_total
  echo sampler noise at $level V: $&total V rms
  if total > worst
    let worst = total
  end
end

let ktc = worst*1e6
if ktc <= 0
  echo sampler_noise: no noise figure
  quit 1
end
echo ktc_uv = $&ktc
.endc
.end
