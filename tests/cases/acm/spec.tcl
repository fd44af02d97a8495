# A small extraction for the parser's tests: one device, two corners, two temperatures, coarse steps

set spec {
    corners {tt ss}
    temps {27 85}
    iref 2.5e-9

    extraction {
        gmin 1e-15
        abstol 1e-18
        vg_step 0.1
        vd_step 0.25
        vds {0.2 0.6}
        window {0.01 20}

        devices {
            plan {model nfet_01v8_lvt w 2 l 10 vs 0 vds 0.6 vg {0 1.2}}
        }

        output {
            M8 {device plan series 1 current 0.5e-9 vd {0.25 1.0}
                cascode {model nfet_01v8_lvt w 4 l 4 offset 0.25 vd {0.5 1.0}}}
        }
    }
}
