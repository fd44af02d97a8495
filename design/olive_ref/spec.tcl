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
            M8     {device pair   series 1 current 0.5e-9  vd {0.2 1.2} at 0.2
                    cascode {model nfet_01v8_lvt w 4 l 4 offset 0.19 vd {0.5 1.2}}}
            M9     {device pair   series 1 current 1.25e-9 vd {0.2 1.2}}
            mirror {device mirror series 2 current 2.5e-9  vd {0.2 1.2}
                    cascode {model pfet_01v8_lvt w 4 l 2 offset 0.04 vd {0.5 1.2}}}
        }

        mismatch {
            seed 20240
            samples 400
            corner tt
            temp 27
            models {
                nfet_01v8_lvt {{w 0.5 l 10 current 10e-9} {w 2 l 20 current 20e-9}}
                pfet_01v8_lvt {{w 0.5 l 20 current 1e-9}  {w 2 l 20 current 5e-9}}
            }
            capacitance {devices {stack pair mirror} corners {tt ss ff sf fs} levels {0.01 0.1 1 10} vds 0.4}
        }
    }

    sizing {
        k {3.5 5.5 5}
        corners {tt ss_cold ff_hot}
        iref_window {2e-9 3e-9}
        max_segments 40
        max_units {M8 108 M9 24}
        q_range {0.04 0.06}
        pair_levels {0 0.04}
        stack_levels {2 20}
        saturation 4
        line_vdd {1.0 1.2 1.8}
        op_vdd 1.2
        temp_step 5
        batch 8
        startup_points 20000
        startup_candidates 6
        # the start-up row's slowest corner is often fs_cold, which the predictions leave out
        startup_corners {fs_cold sf_hot}
        load {w 1 l 20}
        load_capacitance 1e-12
        mirror_series {2}
        pair_scale {1 2}
        budgets {sigma_vref 1.3 sigma_lniref 0.10 startup_corner ss_cold t99_us 2000 samples_z 2.25 startup_guard 0.2}
        mirror_drop 0.25
        cascode_offset 0.04

        degeneration {model pfet_01v8_lvt w 0.42 l 20 vsd 0.05 vdd {1.0 1.8 0.1} temps {-40 27 85}}
        mirror_width {1 2}
        degeneration_segments {2 4 8}
        output_ratio {1 2}
        cascode_sizes {{w 4 l 4} {w 1 l 4}}
        bias_series {2}
        headroom {corners {ss_cold fs_cold sf_hot ff_hot} vdd 1.0 margin 4}
        simulated_candidates 24

        models {
            stack  {device stack  fit gmid}
            pair   {device pair   fit gmid}
            mirror {device mirror fit primary}
        }

        area_factor 9.66

        fixed {
            M8C  {model nfet_01v8_lvt w 4    l 4   series 1 parallel 1}
            M6   {model pfet_01v8_lvt w 0.5  l 20  series 2 parallel 1}
            M7   {model pfet_01v8_lvt w 0.5  l 20  series 2 parallel 1}
            M4   {model pfet_01v8_lvt w 0.5  l 20  series 2 parallel 1}
            M11  {model pfet_01v8_lvt w 0.5  l 20  series 2 parallel 1}
            M6C  {model pfet_01v8_lvt w 4    l 2   series 1 parallel 1}
            M7C  {model pfet_01v8_lvt w 4    l 2   series 1 parallel 1}
            M4C  {model pfet_01v8_lvt w 4    l 2   series 1 parallel 1}
            M11C {model pfet_01v8_lvt w 4    l 2   series 1 parallel 1}
            MBN  {model nfet_01v8_lvt w 1    l 8   series 1 parallel 1}
            MBP  {model pfet_01v8_lvt w 0.42 l 20  series 2 parallel 1}
            MSI1 {model pfet_01v8_lvt w 0.42 l 8   series 1 parallel 1}
            MSI2 {model pfet_01v8_lvt w 0.42 l 8   series 1 parallel 1}
            MSC1 {model pfet_01v8_lvt w 0.42 l 8   series 1 parallel 1}
            MSC2 {model pfet_01v8_lvt w 0.42 l 8   series 1 parallel 1}
            MSF  {model nfet_01v8_lvt w 0.42 l 0.5 series 1 parallel 1}
        }

        # Four binary units of the stack segment beside the lower part of M1 or M2, each through an
        # nfet switch to the device's source. The LSB unit has 8 unit segments, so unit stops at 5.
        trim {
            devices {M1 M2}
            fixed {0 6}
            bridge {1 6}
            unit {1 5}
            step 1.6
            landing 0.8
            tolerance 2e-3
            switch {model nfet_01v8_lvt w 0.42 l 1}
        }

        # MSP copies the mirror current times the mirrors' series count; CS holds the injectors
        # on until that copy has brought SX to the trip level, which takes release_us at tt
        startup {
            release_us 1.5
            trip 0.5
            mim_density 2e-15
            mim_step 0.5
            mim_range {2 30}
        }
    }
}
