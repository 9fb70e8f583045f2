* carrier_integrator: second integrator and triangle carrier generator

.subckt carrier_integrator_inv VDDA VSSA IN OUT
xmn OUT IN VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1
xmp OUT IN VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=1
.ends carrier_integrator_inv

.subckt carrier_integrator VDDA VSSA SQW INTP INTM CARP CARM IBCAR

* square-wave buffer on VDDA
* The carrier slope is VDD/(2 Rtri C2), so the buffer must run from the
* same rail as the bridge. Complement after one stage, true after two.
xbuf1 VDDA VSSA SQW sqwb carrier_integrator_inv
xbuf2 VDDA VSSA sqwb sqwp carrier_integrator_inv
xbuf3 VDDA VSSA SQW sqwm carrier_integrator_inv

* Rtri, 240 kohm
xrtp sqwp vgp VSSA rppd w=0.5u l=117.6u b=3
xrtm sqwm vgm VSSA rppd w=0.5u l=117.6u b=3

* R2, 1.2 Mohm, with Cz, 5 pF, bottom plate on the OTA1 side
xr2p INTP vgp VSSA rppd w=0.5u l=117.5u b=19
xr2m INTM vgm VSSA rppd w=0.5u l=117.5u b=19
xczp vgp INTP cap_cmim w=57.7u l=57.7u
xczm vgm INTM cap_cmim w=57.7u l=57.7u
xwczp INTP VSSA cparasitic c=750f
xwczm INTM VSSA cparasitic c=750f

* C2, 10 pF, bottom plate on the output
xc2p vgp CARM cap_cmim w=81.6u l=81.6u
xc2m vgm CARP cap_cmim w=81.6u l=81.6u
xwc2p CARM VSSA cparasitic c=1.5p
xwc2m CARP VSSA cparasitic c=1.5p

* wire loads
xwvgp vgp VSSA cparasitic c=10f
xwvgm vgm VSSA cparasitic c=10f
xwsqp sqwp VSSA cparasitic c=5f
xwsqm sqwm VSSA cparasitic c=5f

* current into vgp raises CARP - CARM
xota VDDA VSSA vgp vgm CARP CARM CARP CARM IBCAR ota2

.ends carrier_integrator
