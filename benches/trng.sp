* trng: gsb_trng_1 with its trim on sources, a clock edge and a charge injected at release
* benches/trng.py fills the braces and runs this deck once for each corner and sample. TA and TB
* are shorted until CLK rises; as the equalizer opens a 2 ps pulse injects the charge v(charge)
* into TA and out of TB. The balance of a trim code is the charge at which the sign of TA - TB at
* the end of the window turns, written as the difference 2q/C.
*
* Near that turning point TA - TB is linear in the charge until it has grown to some 0.2 V, so a
* search interpolates instead of bisecting. Each line of the stage table runs one or two
* transients and reads TA - TB on a grid of times, the last at the window's end. A pair either
* side of a centre interpolates at the latest grid time at which both runs are still linear; the
* turning point still drifts then, and its drift over the last two grid times is carried on to the
* window's end geometrically, with the ratio of the pair's gains at those times. A single run takes
* its turning point at the latest grid time at which it is linear, with the last pair's gain there,
* carried on in the same way. At the window's end, after a run of the same code that was linear
* there too, it takes the gain between the two runs instead.
.include {header}
.include {netlist}

VDD vdd 0 {vdd}
VCLK clk 0 pwl(0 0 20p {vdd})
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VT4 trim4 0 0
VT5 trim5 0 0
VT6 trim6 0 0
VT7 trim7 0 0
VT8 trim8 0 0
VT9 trim9 0 0
VT10 trim10 0 0
VT11 trim11 0 0
VT12 trim12 0 0
Xdut clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 q vdd 0 gsb_trng_1
CQ q 0 5f

* A DC source that the stages alter times a pulse of unit area (2 ps with 0.5 ps ramps, from the
* equalizer's opening, set below), so that no reset reads the models again. The latch nodes have no
* pin, so the charge reaches them by name.
VCHARGE charge 0 0
VSHAPE shape 0 pwl(0 0 10p 0 10.5p 666.6666667g 11.5p 666.6666667g 12p 0)
BA 0 xdut.ta i = v(charge) * v(shape)
BB xdut.tb 0 i = v(charge) * v(shape)
IACA 0 xdut.ta dc 0 ac 1
IACB xdut.tb 0 dc 0 ac 1

* From the initial guess Newton fails at most trim codes, after some 80 iterations, before gmin
* stepping finds the operating point; so each operating point goes straight to gmin stepping, in
* the three steps that needed the fewest iterations for a mismatch sample.
.option noopiter gminsteps=3

.control
set num_threads=1
set numdgt=10
* Every vector is made before the first analysis, so that it stays in the constant plot.
let vdd = {vdd}
let stop = {stop}
let short = {short}
let spacing = {spacing}
let linear = 0.2
let points = {points}
* The stage table. Rules: 0 a fixed centre; 1 the turning point of stage "from", at its code;
* 2 that point moved toward the end of the trim that cancels it, at that end's code; 3 that point
* moved, at the stage's own code; 4 straight on from the last two fine codes; 5 across a gap, with
* the steps shrinking geometrically as between the last two measured steps; 6 the last fine
* code's point; 7 the point of stage "from" moved on past itself by the given share of that
* stage's own move and by the width, so that the two runs should decide opposite ways.
{table}
let stages = length(stagecode)
let stageused = vector(stages) * 0
let estimate = vector(stages) * 0
let centres = vector(stages) * 0
let gaincurve = vector(points) * 0
let lastlinear = 0
let lastcode = -1
let lastend = 0
let lastcentre = 0
let shift = 0
let finecode = vector(stages) * 0
let fineroot = vector(stages) * 0
let fines = 0
let count = points - 1
let below = points - 2
let gridlow = vector(points) * 0
let gridhigh = vector(points) * 0
let run = vector(points) * 0
let index = vector(points)
let later = vector(points) * 0
let usable = vector(points) * 0
let lastset = -1
let shortpoints = {shortpoints}
let ends = vector(2) * 0
let ceff = 0
let stage = 0
let code = 0
let rule = 0
let from = 0
let centre = 0
let width = 0
let runs = 0
let runstop = 0
let bit = 0
let level = 0
let charge = 0
let pin = 0
let side = 0
let point = 0
let found = 0
let turn = 0
let slope = 0
let ratio = 0
let span = 0
let sum = 0
let remaining = 0
let low = 0
let high = 0
let last = 0
let before = 0
let rootlast = 0
let rootbefore = 0
let stepfirst = 0
let steplast = 0
let endlow = 0
let endhigh = 0

* Differential capacitance of a latch node in reset at the centre code (31, 0),
* 2 Im(i / (vTA - vTB)) / w at 1 GHz
alter VT0 dc = {vdd}
alter VT1 dc = {vdd}
alter VT2 dc = {vdd}
alter VT3 dc = {vdd}
alter VT4 dc = {vdd}
op
ac lin 1 1e9 1e9
let ceff = 2 * imag(1 / (v(xdut.ta) - v(xdut.tb))) / (2 * pi * 1e9)
echo "capacitance $&ceff"
destroy

* The equalizer opens when its NMOS gate CLKN falls through half the supply, after the clock's
* own midpoint; its PMOS is off by then. A charge injected earlier is partly shorted away, so the
* pulse starts there.
tran 5p 200p
meas tran opens when v(xdut.clkn)={half} fall=1
echo "opens $&opens"
let pulsetop = opens + 0.5p
let pulsefall = opens + 1.5p
let pulseend = opens + 2p
alter @VSHAPE[pwl] = [ 0 0 $&opens 0 $&pulsetop 666.6666667e9 $&pulsefall 666.6666667e9 $&pulseend 0 ]
destroy

repeat $&stages
  * centre and trim code
  let code = stagecode[stage]
  let rule = stagerule[stage]
  let from = stagefrom[stage]
  let width = stagewidth[stage]
  let runs = stageruns[stage]
  if rule eq 0
    let centre = stagecentre[stage]
  end
  if rule eq 1
    let centre = estimate[from] + stagecentre[stage]
    let code = stageused[from]
  end
  if rule eq 2
    * (63, 127) lowers the balance, so it raises the turning point; (0, 0) lowers the point
    if estimate[from] lt 0
      let code = 8191
      let centre = estimate[from] + stagecentre[stage]
    else
      let code = 0
      let centre = estimate[from] - stagecentre[stage]
    end
  end
  if rule eq 3
    let centre = estimate[from] + stagecentre[stage]
  end
  if rule eq 4
    let last = fines - 1
    let before = fines - 2
    let slope = (fineroot[last] - fineroot[before]) / (finecode[last] - finecode[before])
    let centre = fineroot[last] + slope * (floor(code / 64) - finecode[last])
  end
  if rule eq 5
    let last = fines - 1
    let steplast = fineroot[last] - fineroot[fines - 2]
    let stepfirst = fineroot[fines - 3] - fineroot[fines - 4]
    let span = finecode[fines - 2] - finecode[fines - 4]
    let ratio = 1
    if steplast / stepfirst gt 0
      let ratio = (steplast / stepfirst) ^ (1 / span)
    end
    let remaining = floor(code / 64) - finecode[last]
    let sum = remaining
    if abs(1 - ratio) gt 1e-6
      let sum = ratio * (1 - ratio ^ remaining) / (1 - ratio)
    end
    let centre = fineroot[last] + steplast * sum
  end
  if rule eq 6
    let centre = fineroot[fines - 1]
  end
  if rule eq 7
    let code = stageused[from]
    let shift = estimate[from] - centres[from]
    let centre = estimate[from] + stagecentre[stage] * shift + width
    if shift lt 0
      let centre = estimate[from] + stagecentre[stage] * shift - width
    end
  end
  let centres[stage] = centre
  let stageused[stage] = code
  if code ne lastset
    let pin = 0
    repeat 13
      let bit = floor(code / 2 ^ pin) - 2 * floor(code / 2 ^ (pin + 1))
      let level = bit * vdd
      alter VT$&pin dc = $&level
      let pin = pin + 1
    end
    let lastset = code
  end
  let runstop = stop
  if stageshort[stage] gt 0
    let runstop = short
  end

  * the runs: TA - TB on the grid, 10 V where a run does not reach, and at each run's end
  let low = centre
  let high = centre
  if runs eq 2
    let low = centre - width
    let high = centre + width
  end
  * A repeat count inside a loop is read once, before the loop first runs, so the count is fixed.
  let side = 0
  repeat 2
    if side lt runs
      let charge = (low + side * 2 * width) * ceff / 2
      alter VCHARGE dc = $&charge
      tran $&spacing $&runstop 0 40p
      let vd = v(xdut.ta) - v(xdut.tb)
      let ends[side] = vd[length(vd) - 1]
      linearize vd
      if runstop eq stop
        let run = vd[2,{grid}]
      else
        let run = gridlow * 0 + 10
        let point = 0
        repeat $&shortpoints
          let run[point] = vd[point + 2]
          let point = point + 1
        end
      end
      if side eq 0
        let gridlow = run
      else
        let gridhigh = run
      end
      destroy all
    end
    let side = side + 1
  end

  let estimate[stage] = centre
  if runs eq 1
    * one run: the latest grid time at which it is linear, with the gains of the last pair there;
    * at the window's end after a run of the same code that was linear there too, the two runs' own gain
    let found = vecmax((abs(gridlow) lt linear) * (index + 1)) - 1
    if found ge 0
      let last = found
      let estimate[stage] = centre - gridlow[last] / gaincurve[last]
      if found eq count and lastlinear gt 0 and lastcode eq code
        let gaincurve[last] = (ends[0] - lastend) / (centre - lastcentre)
        let estimate[stage] = centre - ends[0] / gaincurve[last]
      end
      if found lt count and found gt 0
        let before = found - 1
        let rootlast = estimate[stage]
        let rootbefore = centre - gridlow[before] / gaincurve[before]
        let ratio = gaincurve[before] / gaincurve[last]
        let remaining = count - found
        let sum = remaining
        if abs(1 - ratio) gt 1e-6
          let sum = ratio * (1 - ratio ^ remaining) / (1 - ratio)
        end
        let estimate[stage] = rootlast + (rootlast - rootbefore) * sum
      end
    end
    let lastlinear = found eq count
    let lastcode = code
    let lastend = ends[0]
    let lastcentre = centre
    let ends[1] = ends[0]
  else
    * a pair: the latest two neighbouring grid times at which both runs are linear, and its gains
    * on the grid, carried on geometrically after the later one
    let usable = (abs(gridlow) lt linear) * (abs(gridhigh) lt linear)
    let found = vecmax(usable[1,$&count] * usable[0,$&below] * (index[0,$&below] + 1))
    if found gt 0
      let last = found
      let before = found - 1
      let gaincurve = (gridhigh - gridlow) / (2 * width)
      let rootlast = low - gridlow[last] / gaincurve[last]
      let rootbefore = low - gridlow[before] / gaincurve[before]
      let ratio = gaincurve[before] / gaincurve[last]
      let estimate[stage] = rootlast
      let remaining = count - found
      if remaining gt 0
        let sum = remaining
        if abs(1 - ratio) gt 1e-6
          let sum = ratio * (1 - ratio ^ remaining) / (1 - ratio)
        end
        let estimate[stage] = rootlast + (rootlast - rootbefore) * sum
        let later = index gt last
        let gaincurve = gaincurve * (1 - later) + gaincurve[last] * ratio ^ (last - index) * later
      end
    else
      let found = -1
    end
    let lastlinear = 0
  end
  let turn = estimate[stage]
  if stagefine[stage] ge 0
    let finecode[fines] = stagefine[stage]
    let fineroot[fines] = turn
    let fines = fines + 1
  end
  let endlow = ends[0]
  let endhigh = ends[1]
  echo "stage $&stage code $&code grid $&found"
  print low high endlow endhigh turn
  let stage = stage + 1
end
.endc
.end
