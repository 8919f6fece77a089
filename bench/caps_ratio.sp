gs_caps Cs to Cf ratio of each gain setting and the summing-node parasitic, from an ac run

* one copy of the array for each gain setting and side. The summing node (sN) is driven, and
* every other net is held at ac ground, through a source where its current is wanted: the
* enabled bottom plates of the same side (bN) and of the other side (xN), and the outputs of
* the same side (oN) and of the other side (yN). Disabled groups sit at ac ground, as their
* clamps hold them at vcmi.

vs1p s1p 0 dc 0 ac 1
vb1p b1p 0 0
vx1p x1p 0 0
vo1p o1p 0 0
vy1p y1p 0 0
x1p b1p x1p s1p 0 o1p y1p 0 0 0 0 0 0 0 0 s1p 0 0 gs_caps

vs1n s1n 0 dc 0 ac 1
vb1n b1n 0 0
vx1n x1n 0 0
vo1n o1n 0 0
vy1n y1n 0 0
x1n x1n b1n 0 s1n y1n o1n 0 0 0 0 0 0 0 0 0 s1n 0 gs_caps

vs2p s2p 0 dc 0 ac 1
vb2p b2p 0 0
vx2p x2p 0 0
vo2p o2p 0 0
vy2p y2p 0 0
x2p b2p x2p s2p 0 o2p y2p b2p x2p 0 0 s2p 0 0 0 s2p 0 0 gs_caps

vs2n s2n 0 dc 0 ac 1
vb2n b2n 0 0
vx2n x2n 0 0
vo2n o2n 0 0
vy2n y2n 0 0
x2n x2n b2n 0 s2n y2n o2n x2n b2n 0 0 0 s2n 0 0 0 s2n 0 gs_caps

vs4p s4p 0 dc 0 ac 1
vb4p b4p 0 0
vx4p x4p 0 0
vo4p o4p 0 0
vy4p y4p 0 0
x4p b4p x4p s4p 0 o4p y4p b4p x4p b4p x4p s4p 0 s4p 0 s4p 0 0 gs_caps

vs4n s4n 0 dc 0 ac 1
vb4n b4n 0 0
vx4n x4n 0 0
vo4n o4n 0 0
vy4n y4n 0 0
x4n x4n b4n 0 s4n y4n o4n x4n b4n x4n b4n 0 s4n 0 s4n 0 s4n 0 gs_caps

vs8p s8p 0 dc 0 ac 1
vb8p b8p 0 0
vx8p x8p 0 0
vo8p o8p 0 0
vy8p y8p 0 0
x8p b8p x8p s8p 0 o8p y8p b8p x8p b8p x8p s8p 0 s8p 0 0 0 0 gs_caps

vs8n s8n 0 dc 0 ac 1
vb8n b8n 0 0
vx8n x8n 0 0
vo8n o8n 0 0
vy8n y8n 0 0
x8n x8n b8n 0 s8n y8n o8n x8n b8n x8n b8n 0 s8n 0 s8n 0 0 0 gs_caps

.control
set num_threads=1
ac lin 1 100k 100k

* charge gain in differential operation, where the other side's plates move the opposite way
let w = 2*pi*100e3
foreach gain 1 2 4 8
  let worst = 0
  let par = 0
  foreach side p n
    let cs = (imag(i(vb$gain$side)) - imag(i(vx$gain$side)))/w
    let cf = (imag(i(vo$gain$side)) - imag(i(vy$gain$side)))/w
    let error = (cs/cf/$gain - 1)*100
    let total = -imag(i(vs$gain$side))/w
    let stray = (total - imag(i(vb$gain$side))/w - imag(i(vo$gain$side))/w)*1e15
    if abs(error) > abs(worst)
      let worst = error
    end
    if stray > par
      let par = stray
    end
  end
  echo "ratio_error_gain{$gain}_pct = $&worst"
  echo "sum_parasitic_gain{$gain}_ff = $&par"
end
.endc
.end
