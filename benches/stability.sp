mimsy regulated-cascode loops, phase margin by double injection at each amplifier output

* bench copy of the channel level from the leaf cells, so that each loop can be broken
* between its auxiliary amplifier and the core's gate port

.param code=63
.param anodic_phase=0
.param out_level=1

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* reference, 1 Gohm across the source
iref vdd irefa 5u
riref vdd irefa 1g
viref irefa iref 0

* logic inputs through the standard-cell drivers
vin_d0 in_d0 0 {vddl * (code - 2 * floor(code / 2))}
vin_d1 in_d1 0 {vddl * (floor(code / 2) - 2 * floor(code / 4))}
vin_d2 in_d2 0 {vddl * (floor(code / 4) - 2 * floor(code / 8))}
vin_d3 in_d3 0 {vddl * (floor(code / 8) - 2 * floor(code / 16))}
vin_d4 in_d4 0 {vddl * (floor(code / 16) - 2 * floor(code / 32))}
vin_d5 in_d5 0 {vddl * (floor(code / 32) - 2 * floor(code / 64))}
vin_cathodic in_cathodic 0 {vddl * (1 - anodic_phase)}
vin_anodic in_anodic 0 {vddl * anodic_phase}
vin_shorting in_shorting 0 0

xbuf_d0 d0 in_d0 vddl 0 sg13g2_buf_2
xbuf_d1 d1 in_d1 vddl 0 sg13g2_buf_2
xbuf_d2 d2 in_d2 vddl 0 sg13g2_buf_2
xbuf_d3 d3 in_d3 vddl 0 sg13g2_buf_2
xbuf_d4 d4 in_d4 vddl 0 sg13g2_buf_2
xbuf_d5 d5 in_d5 vddl 0 sg13g2_buf_2
xbuf_cathodic cathodic in_cathodic vddl 0 sg13g2_buf_2
xbuf_anodic anodic in_anodic vddl 0 sg13g2_buf_2
xbuf_shorting shorting in_shorting vddl 0 sg13g2_buf_2

* channel level
xbias vdd 0 iref vcn vnb vcna vpb vcpa vcs vrn vrp bias

xls0 vdd vddl 0 d0 c0 c0b vnb vpb level_shifter
xls1 vdd vddl 0 d1 c1 c1b vnb vpb level_shifter
xls2 vdd vddl 0 d2 c2 c2b vnb vpb level_shifter
xls3 vdd vddl 0 d3 c3 c3b vnb vpb level_shifter
xls4 vdd vddl 0 d4 c4 c4b vnb vpb level_shifter
xls5 vdd vddl 0 d5 c5 c5b vnb vpb level_shifter
xlscath vdd vddl 0 cathodic cath cathb vnb vpb level_shifter
xlsanod vdd vddl 0 anodic anod anodb vnb vpb level_shifter
xlsshort vdd vddl 0 shorting short shortb vnb vpb level_shifter

xdac vdd 0 iref vcn idac c0 c1 c2 c3 c4 c5 c0b c1b c2b c3b c4b c5b dac

xsource vdd 0 idac src_xin gate_srcin src_xout gate_srcout out anod anodb src_xturn gate_srcturn turn
+ source_core
xsource_input vdd 0 src_xin vrp drv_srcin vpb vnb vcna aux_p
xsource_turn vdd 0 src_xturn vrp drv_srcturn vpb vnb vcna aux_p
xsource_output vdd 0 src_xout vrp drv_srcout vpb vnb vcna aux_p
xsource_return vdd idac src_xin anod anodb source_return

xsink vdd 0 turn snk_xin gate_sinkin snk_xout gate_sinkout out cath cathb vcs sink_core
xsink_input vdd 0 snk_xin vrn drv_sinkin vpb vnb vcpa aux_n
xsink_output vdd 0 snk_xout vrn drv_sinkout vpb vnb vcpa aux_n
xsink_return 0 turn snk_xin cath cathb sink_return

xshort 0 vdd short shortb out ret shorting_switch
xcout out 0 cparasitic c=200f

* loop breaks: ammeter on the driver side, current injection, then voltage injection
* in series with the gate port; every source is zero unless its run sets the ac magnitude
vdrv_sinkin drv_sinkin inj_sinkin 0
iinj_sinkin 0 inj_sinkin dc 0 ac 0
vinj_sinkin inj_sinkin gate_sinkin dc 0 ac 0

vdrv_sinkout drv_sinkout inj_sinkout 0
iinj_sinkout 0 inj_sinkout dc 0 ac 0
vinj_sinkout inj_sinkout gate_sinkout dc 0 ac 0

vdrv_srcin drv_srcin inj_srcin 0
iinj_srcin 0 inj_srcin dc 0 ac 0
vinj_srcin inj_srcin gate_srcin dc 0 ac 0

vdrv_srcturn drv_srcturn inj_srcturn 0
iinj_srcturn 0 inj_srcturn dc 0 ac 0
vinj_srcturn inj_srcturn gate_srcturn dc 0 ac 0

vdrv_srcout drv_srcout inj_srcout 0
iinj_srcout 0 inj_srcout dc 0 ac 0
vinj_srcout inj_srcout gate_srcout dc 0 ac 0

* out held at 0.5 V, vdd/2 or vdd - 0.5 V through 100 H, far above the electrode at crossover
vhold hold 0 {out_level == 0 ? 0.5 : out_level == 1 ? vdd / 2 : vdd - 0.5}
lhold hold out 100

* electrode
vel out eltop 0
rel eltop elmid 1k
cel elmid ret 100n
rleak elmid ret 1meg
rret ret half 100
vhalf half 0 {vdd / 2}

* keepopinfo leaves each ac run's operating point in a plot of its own
.option keepopinfo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* output loops at every point, input loops at out = vdd/2; each loop in its own phase
foreach phase 0 1
  foreach code 1 63
    foreach level 0 1 2
      alterparam anodic_phase = $phase
      alterparam code = $code
      alterparam out_level = $level
      reset

      if $phase = 1
        set phasename = anodic
        set loops = ( srcout )
        if $level = 1
          set loops = ( srcout srcin srcturn )
        end
      else
        set phasename = cathodic
        set loops = ( sinkout )
        if $level = 1
          set loops = ( sinkout sinkin )
        end
      end
      if $level = 0
        set levelname = low
      end
      if $level = 1
        set levelname = mid
      end
      if $level = 2
        set levelname = high
      end

      foreach loop $loops
        set case = {$loop}_{$phasename}_c{$code}_{$levelname}

        * voltage injection
        destroy all
        alter @vinj_{$loop}[acmag] = 1
        ac dec 20 1 10g
        wrdata {$case}_v.txt v(inj_{$loop}) v(gate_{$loop})
        alter @vinj_{$loop}[acmag] = 0

        setplot op1
        echo operating point $case
        print v(out) v(vrn) v(vrp) v(snk_xin) v(snk_xout) v(src_xin) v(src_xturn) v(src_xout)
        wrdata {$case}_op.txt v(vdd) v(out) v(cath) v(anod) v(vrn) v(vrp) v(snk_xin) v(snk_xout) v(src_xin) v(src_xturn) v(src_xout) v(drv_sinkin) v(drv_sinkout) v(drv_srcin) v(drv_srcturn) v(drv_srcout)

        * current injection
        destroy all
        alter @iinj_{$loop}[acmag] = 1
        ac dec 20 1 10g
        wrdata {$case}_i.txt i(vdrv_{$loop}) i(vinj_{$loop})
        alter @iinj_{$loop}[acmag] = 0
      end
    end
  end
end
.endc
.end
