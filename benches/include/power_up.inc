* Power-up run of an efficiency bench: running integrals and the settled end

* The bench sets power_up, vrf and trf (the time the port is levelled from).
* With power_up the target steps from zero to vrf at trf and the run ends once
* the efficiency has settled, at start_done.
Vrfon rf_on 0 PWL(0 0 {trf} 0 {trf + 1n} 1)

* running integrals
* Port energy and load energy in nJ, VOUT and the port's squared difference
* in uV s, so that the post script takes exact means over any window from a
* table written every ns.
Bportenergy 0 port_energy I = 1p*1e9*(v(rfp)*i(vsensep) + v(rfn)*i(vsensen))
Cportenergy port_energy 0 1p
Rportenergy port_energy 0 1e15
Bloadenergy 0 load_energy I = 1p*1e9*v(vout)*v(vout)/{rload}
Cloadenergy load_energy 0 1p
Rloadenergy load_energy 0 1e15
Bvoutarea 0 vout_area I = 1p*1e6*v(vout)
Cvoutarea vout_area 0 1p
Rvoutarea vout_area 0 1e15
Bportsquare 0 port_square I = 1p*1e6*v(rfp, rfn)*v(rfp, rfn)
Cportsquare port_square 0 1p
Rportsquare port_square 0 1e15

* settled end
* The powers in mW pass two 100 ns poles, and their ratio is compared with a
* copy lagged by 1 us, which differs from it by about the efficiency's change
* per us. The run ends once that has stayed under rate_stop points for
* tsteady, or at tmax, where the post script refuses a run still moving by
* 0.1 point per us. rate_stop sits below that limit because the lag reads a
* change that is slowing down late.
.param tsettlemin=4u tsteady=1u tmax=40u rate_stop=0.08
Bportmw port_mw 0 V = 1e3*(v(rfp)*i(vsensep) + v(rfn)*i(vsensen))
Rportmw1 port_mw port_mw1 100k
Cportmw1 port_mw1 0 1p
Rportmw2 port_mw1 port_mw2 100k
Cportmw2 port_mw2 0 1p
Bloadmw load_mw 0 V = 1e3*v(vout)*v(vout)/{rload}
Rloadmw1 load_mw load_mw1 100k
Cloadmw1 load_mw1 0 1p
Rloadmw2 load_mw1 load_mw2 100k
Cloadmw2 load_mw2 0 1p
Beff eff 0 V = 100*v(load_mw2)/max(v(port_mw2), 1e-6)
Refflag eff efflag 1meg
Cefflag efflag 0 1p
Bsteady 0 steady I = 1p*(time > {trf + tsettlemin} && abs(v(eff) - v(efflag)) < {rate_stop} ? 1/{tsteady} : -1e10*v(steady))
Csteady steady 0 1p
Rsteady steady 0 1e15
Bstartdone start_done 0 V = v(steady) > 1 || time > {tmax} ? 1 : 0
Rstartdone start_done 0 1meg
