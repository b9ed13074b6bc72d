# Default grid of the gm/ID tables
namespace eval gimsize::grid {
    variable devices {sg13_hv_nmos sg13_hv_pmos}
    variable corners {tt ss ff sf fs}
    variable temperatures {-40 27 125}

    # the tables that sizing reads
    variable sizing {{tt 27} {ss 125} {ff -40}}

    # lengths in um
    variable lengths {0.45 0.6 0.8 1 1.5 2 3 5 10}

    # Finger widths in um, each a single finger. The card's narrow-width terms change ID per um of W in
    # steps (2.2 times at 1 um against 10 um for the NMOS at ff -40 C, L 1 um), so the NMOS needs more
    # widths than the PMOS, whose ID per um moves by a few percent down to 1 um.
    variable widths {sg13_hv_nmos {0.5 1 3 10} sg13_hv_pmos {0.5 1 10}}
    variable fingers 1

    # VGS and VDS in 25 mV and 100 mV steps, VDS with 25 mV added for switches near VDS = 0
    variable vgs {0 3.3 0.025}
    variable vds {0 3.3 0.1}
    variable vds_extra {0.025}
    variable vsb {0 0.5 1 1.5 2}
}
