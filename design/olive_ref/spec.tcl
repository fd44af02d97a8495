# Base conditions of olive_ref for the sizing tool (hand-written)

set spec {
    corners {tt ss ff sf fs}
    temps {-40 27 85}
    iref 2.5e-9

    extraction {
        gmin 1e-15
        abstol 1e-18
        vg_step 0.005
        vd_step 0.05
        vds {0.2 0.4 0.6 0.8 1.0 1.2}
        window {0.01 20}

        devices {
            stack  {model nfet_01v8_lvt w 0.5 l 10 vs 0.1  vds 0.4 vg {0 1.2}}
            pair   {model nfet_01v8_lvt w 1   l 8  vs 0.05 vds 0.4 vg {0 1.2}}
            mirror {model pfet_01v8_lvt w 0.5 l 20 vs 0    vds 0.4 vg {0 1.2}}
            native {model nfet_03v3_nvt w 1   l 0.9 vs 0   vds 0.6 vg {-0.6 1.2}}
            plan   {model nfet_01v8_lvt w 2   l 10 vs 0    vds 0.6 vg {0 1.2}}
        }

        output {
            M8     {device pair   series 1 current 0.5e-9  vd {0.2 1.2}
                    cascode {model nfet_01v8_lvt w 4 l 4 offset 0.25 vd {0.5 1.2}}}
            M9     {device pair   series 1 current 1.25e-9 vd {0.2 1.2}}
            mirror {device mirror series 2 current 2.5e-9  vd {0.2 1.2}
                    cascode {model pfet_01v8_lvt w 4 l 2 offset 0.2 vd {0.5 1.2}}}
        }
    }
}
