* phase margin of the auxiliary loops: core forcing amplifier, both converter OTAs, DAC drain amplifier
.param lev=8 slp=15 neg=0 ramp=0 tdel=1u tramp=1u trep=1
.include benches/fixture.spice

* 1 mA at 1.30 V from a resistor, which draws nothing until VOUT rises. An ideal
* 1 mA sink pulled VOUT 1.7 V below ground early in the power-up transient and
* left the core dead at tt.
rload vout 0 1.3k

* current injection at the driven side of each loop break
iinj_core 0 xdut.xldo.core_out dc 0 ac 0
iinj_v2i 0 xdut.xldo.xslope.xv2i.x dc 0 ac 0
iinj_v2i_flat 0 xdut.xldo.xslope.xv2if.x dc 0 ac 0
iinj_dac 0 xdut.xldo.xset.xdac.rd dc 0 ac 0

* every AC run keeps its own operating point, so that each sweep's state is checked
.option keepopinfo

.control
set num_threads=1

* Each AC run takes its operating point from a 150 us power-up transient, as the
* loop bench does, because Newton can land on the core's zero-current state.
* reset clears the setting, so it follows every reset.
foreach case 1 2
  if $case = 1
    set tag = pos
    set lv = 8
    set ng = 0
  end
  if $case = 2
    set tag = neg
    set lv = 55
    set ng = 1
  end
  alterparam lev = $lv
  alterparam neg = $ng
  reset
  optran 0 0 0 100n 150u 0

  foreach index 1 2 3 4
    if $index = 1
      set loop = core
      set probe = v.xdut.xldo.vloop_core
      set driven = xdut.xldo.core_out
      set return = xdut.xldo.pg
    end
    if $index = 2
      set loop = v2i
      set probe = v.xdut.xldo.xslope.xv2i.vloop
      set driven = xdut.xldo.xslope.xv2i.x
      set return = xdut.xldo.xslope.xv2i.sense
    end
    if $index = 3
      set loop = v2i_flat
      set probe = v.xdut.xldo.xslope.xv2if.vloop
      set driven = xdut.xldo.xslope.xv2if.x
      set return = xdut.xldo.xslope.xv2if.sense
    end
    if $index = 4
      set loop = dac
      set probe = v.xdut.xldo.xset.xdac.vloop
      set driven = xdut.xldo.xset.xdac.rd
      set return = xdut.xldo.xset.xdac.sense
    end

    * voltage injection, then current injection
    foreach injection 1 2
      if $injection = 1
        set kind = v
        alter $probe acmag = 1
      else
        set kind = i
        alter iinj_{$loop} acmag = 1
      end
      ac dec 20 10 1g
      if $injection = 1
        wrdata $inputdir/loopv_{$tag}_{$loop}.txt v($driven) v($return)
        alter $probe acmag = 0
      else
        wrdata $inputdir/loopi_{$tag}_{$loop}.txt i($probe)
        alter iinj_{$loop} acmag = 0
      end

      * the state of this run, from its operating point
      setplot previous
      let lev = $lv
      let slp = 15
      let neg = $ng
      let vout = v(vout)
      let vrp = v(xdut.xldo.xcore.b) - v(xdut.xldo.xcore.e2)
      let vpt = v(xdut.xldo.xslope.vptat)
      let ru = -1/i(vru)
      print lev slp neg vout vrp vpt ru > $inputdir/state_{$tag}_{$loop}_{$kind}.txt
    end
  end
end
rusage all
.endc
.end
