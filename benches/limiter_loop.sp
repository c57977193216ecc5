* limiter loop gain, broken at sense by voltage injection
.include ../circuits/limiter.sp

* power-on sense device of the monitor, drain pulled up by its twin on vref as there
.subckt poweron_sense half vref vdd vss
xpsense pdet half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpref pmir vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmd1 pmd pmir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpmd2 pmir pmir pmd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpmo1 pmo pmir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpmo2 pdet pmir pmo vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends poweron_sense

* Storage is fed by a Thevenin stand-in for the rectifier (2.6 V behind a
* resistance chosen for each shunt current). The rectifier is what feeds
* storage, so this source and not an ideal current is the right one for the
* loop. The grid runs twice: with storage unloaded, as when its load sleeps,
* and with a 1 Mohm user load, whose conductance lifts the phase near the
* crossover. The injected source sits between vstore and sense, where the
* divider input is far stiffer than the storage node, so
* T = -v(vstore)/v(sense).
vsrc src 0 dc 2.6
rsrc src vstore 378k
rload vstore 0 1e12
cstore vstore 0 20p
vinj sense vstore dc 0 ac 1
xdut vstore sense vref ibias clamp half 0 limiter

* bench reference and bias
vref_src vref_in 0 dc 0.4625
rref vref_in vref 10k
ibias_src ibias 0 dc -5n

* next stages
xlp clamp_b clamp vstore vstore sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln clamp_b clamp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlh half vref vstore 0 poweron_sense

* The operating point starts from a high flag. A flag resting mid-level, with
* the next stage's crowbar current taking the feed, is a second solution that
* the hysteresis makes unstable, and the AC analysis must not start from it.
* Nodesets alone still reached it in some cases, so each operating point is
* first solved with fn tied low through rhold and then solved again from
* there with rhold open. A case that still ends mid-level is a wrong
* operating point, and its margin is printed as -999 so that the row fails.
rhold xdut.fn 0 1
.nodeset v(clamp)=1.9 v(xdut.fn)=0 v(xdut.out)=0.6 v(clamp_b)=0

.control
set num_threads=1
set units=degree
let worst = 1000
let flag_mid = 0
let rl = 1e12

* The source resistance is set twice from the solved storage voltage, so that
* the shunt carries its nominal current at every corner. The load's current
* and about 6 nA of quiescent draw are added to it.
* The currents are spaced about two to a decade, because with large storage
* the margin dips near a microampere, between the points of a coarser grid.
* 1e12 ohm stands for no load.
foreach rlv 1e12 1meg
  let const.rl = $rlv
  if rl > 1e9
    set load = unloaded
  else
    set load = loaded
  end
  alter rload r = $&rl
  foreach ishunt 100n 150n 300n 1u 3u 10u 30u 100u
    foreach cs 20p 250p 10n 450n
      alter cstore c = $cs
      let vguess = 1.855
      let pass = 0
      while pass < 3
        let rs = (2.6 - vguess) / ($ishunt + vguess / rl + 6n)
        alter rsrc r = $&rs
        alter rhold r = 1
        op
        alter rhold r = 1e15
        op
        let vguess = v(vstore)
        let pass = pass + 1
      end
      let vstore_dc = v(vstore)
      echo "vstore_{$load}_{$ishunt}_{$cs} = $&vstore_dc"
      let const.flag_mid = 0
      if v(clamp) > 0.1
        if v(clamp) < v(vstore) - 0.1
          let const.flag_mid = 1
        end
      end
      let clamp_dc = v(clamp)
      echo "clamp_{$load}_{$ishunt}_{$cs} = $&clamp_dc"

      ac dec 40 1m 1g
      let loop = -v(vstore) / v(sense)
      let mag = db(loop)
      let phase = cph(loop)
      let fc = -1
      meas ac fc when mag=0 fall=1
      let pm = -999
      if fc > 0
        meas ac pc find phase at=fc
        let pm = 180 + pc
      end
      if flag_mid > 0
        echo "flag mid-level at {$ishunt} and {$cs}, load {$load}"
        let pm = -999
      end
      echo "pm_{$load}_{$ishunt}_{$cs} = $&pm"
      echo "fc_{$load}_{$ishunt}_{$cs} = $&fc"
      if pm < worst
        let const.worst = pm
      end
    end
  end
end

let phase_margin_deg = worst
print phase_margin_deg
.endc
.end
