* preamp auto-zero loop, differential (probes in antiphase) then common mode, read by wardscan.loop
foreach loop differential common
  set phase = 180
  strcmp common $loop common
  if $common = 0
    set phase = 0
  end
  alter vp_pre1 acmag = 1
  alter vp_pre2 acmag = 1
  alter vp_pre2 acphase = $phase
  ac dec 10 100k 10g
  let load = v(f1)
  let probe = i(vp_pre1)
  wrdata preamp.{$loop}.v.txt load probe
  destroy all
  alter vp_pre1 acmag = 0
  alter vp_pre2 acmag = 0
  alter ip_pre1 acmag = 1
  alter ip_pre2 acmag = 1
  alter ip_pre2 acphase = $phase
  ac dec 10 100k 10g
  let load = v(f1)
  let probe = i(vp_pre1)
  wrdata preamp.{$loop}.i.txt load probe
  destroy all
  alter ip_pre1 acmag = 0
  alter ip_pre2 acmag = 0
end
