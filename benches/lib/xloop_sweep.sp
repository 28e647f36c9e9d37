* X-loop sweep of the gain stage
* Included by the decks that break the gain stage's loop at x and xs. They name the source vsource,
* the gain drives vgb, vgbb, vgcd and vgcdb, the probes vprobe and iprobe, and the nodes ym, x and zg.

.control
set wr_singlescale
save v(vdd) v(ym) v(x) v(zg) i(vprobe)

* Keep the supply and the input offsets in the constant plot
op
let supply = v(vdd)
set opplot = $curplot
setplot const
let supply = {$opplot}.supply
compose levels values (-1.2) (-0.6) 0 0.6 1.2
let k = 0
let gbon = 0
let gcdon = 0
let gboff = 0
let gcdoff = 0

* Step the gain, then the input over the full scale of that gain
foreach gain 1 2 4
  if $gain = 1
    let const.gbon = 0
    let const.gcdon = 0
  end
  if $gain = 2
    let const.gbon = const.supply
  end
  if $gain = 4
    let const.gcdon = const.supply
  end
  let const.gboff = const.supply - const.gbon
  let const.gcdoff = const.supply - const.gcdon
  alter vgb dc = $&const.gbon
  alter vgbb dc = $&const.gboff
  alter vgcd dc = $&const.gcdon
  alter vgcdb dc = $&const.gcdoff
  let const.k = 0
  foreach tag m1p2 m0p6 p0 p0p6 p1p2
    let level = const.supply/2 + const.levels[const.k]/$gain
    alter vsource dc = $&level
    op
    wrdata stab_g{$gain}_{$tag}_op.txt v(vdd) v(ym) v(x) v(zg)
    alter vprobe acmag = 1
    alter iprobe acmag = 0
    set previous = $curplot
    ac dec 20 1k 10g
    strcmp same $curplot $previous
    if $same = 0
      echo "Error: the voltage-injection sweep of case g{$gain}_{$tag} made no plot"
      quit 1
    end
    let vv = v(x)
    let iv = i(vprobe)
    set runv = $curplot
    alter vprobe acmag = 0
    alter iprobe acmag = 1
    ac dec 20 1k 10g
    strcmp same $curplot $runv
    if $same = 0
      echo "Error: the current-injection sweep of case g{$gain}_{$tag} made no plot"
      quit 1
    end
    wrdata stab_g{$gain}_{$tag}.txt {$runv}.vv {$runv}.iv v(x) i(vprobe)
    alter iprobe acmag = 0
    let const.k = const.k + 1
  end
  echo "gain $gain swept"
end
.endc
