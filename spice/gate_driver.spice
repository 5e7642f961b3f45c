* gate_driver: tapered inverter chains from vdrv to the switch gates
*
* Two chains of four inverters, so each gate follows its command: pg
* follows p_off and ng follows n_on. Each stage is the same factor wider
* than the one before it, from a 0.9 um inverter to the switch's gate,
* and `mistyrail size` picks the widths from the switch widths. A stage
* wider than 10 um is split into fingers with the ng parameter.
* Sizes are Tcl variables that `mistyrail netlist` fills in.

.subckt gate_driver p_off n_on pg ng vdrv vss

* PMOS gate chain, p_off to pg
XMPP1 p1 p_off vdrv vdrv sg13_lv_pmos w=${drv_p_wp1}u l=${lg_l}u ng=${drv_p_ngp1}
XMPN1 p1 p_off vss vss sg13_lv_nmos w=${drv_p_wn1}u l=${lg_l}u ng=${drv_p_ngn1}
XMPP2 p2 p1 vdrv vdrv sg13_lv_pmos w=${drv_p_wp2}u l=${lg_l}u ng=${drv_p_ngp2}
XMPN2 p2 p1 vss vss sg13_lv_nmos w=${drv_p_wn2}u l=${lg_l}u ng=${drv_p_ngn2}
XMPP3 p3 p2 vdrv vdrv sg13_lv_pmos w=${drv_p_wp3}u l=${lg_l}u ng=${drv_p_ngp3}
XMPN3 p3 p2 vss vss sg13_lv_nmos w=${drv_p_wn3}u l=${lg_l}u ng=${drv_p_ngn3}
XMPP4 pg p3 vdrv vdrv sg13_lv_pmos w=${drv_p_wp4}u l=${lg_l}u ng=${drv_p_ngp4}
XMPN4 pg p3 vss vss sg13_lv_nmos w=${drv_p_wn4}u l=${lg_l}u ng=${drv_p_ngn4}

* NMOS gate chain, n_on to ng
XMNP1 n1 n_on vdrv vdrv sg13_lv_pmos w=${drv_n_wp1}u l=${lg_l}u ng=${drv_n_ngp1}
XMNN1 n1 n_on vss vss sg13_lv_nmos w=${drv_n_wn1}u l=${lg_l}u ng=${drv_n_ngn1}
XMNP2 n2 n1 vdrv vdrv sg13_lv_pmos w=${drv_n_wp2}u l=${lg_l}u ng=${drv_n_ngp2}
XMNN2 n2 n1 vss vss sg13_lv_nmos w=${drv_n_wn2}u l=${lg_l}u ng=${drv_n_ngn2}
XMNP3 n3 n2 vdrv vdrv sg13_lv_pmos w=${drv_n_wp3}u l=${lg_l}u ng=${drv_n_ngp3}
XMNN3 n3 n2 vss vss sg13_lv_nmos w=${drv_n_wn3}u l=${lg_l}u ng=${drv_n_ngn3}
XMNP4 ng n3 vdrv vdrv sg13_lv_pmos w=${drv_n_wp4}u l=${lg_l}u ng=${drv_n_ngp4}
XMNN4 ng n3 vss vss sg13_lv_nmos w=${drv_n_wn4}u l=${lg_l}u ng=${drv_n_ngn4}

.ends gate_driver
