# The hand sizing with made-up predictions at three corners, for tests/agreement.test

set sizes {
    M1   {model nfet_01v8_lvt w 0.5  l 10 series 8 parallel 1}
    M2   {model nfet_01v8_lvt w 0.5  l 10 series 3 parallel 1}
    M3   {model nfet_01v8_lvt w 0.5  l 10 series 3 parallel 1}
    M8   {model nfet_01v8_lvt w 1    l 8  series 1 parallel 5}
    M9   {model nfet_01v8_lvt w 1    l 8  series 1 parallel 2}
    M8C  {model nfet_01v8_lvt w 4    l 4  series 1 parallel 1}
    M6   {model pfet_01v8_lvt w 0.5  l 20 series 2 parallel 1}
    M7   {model pfet_01v8_lvt w 0.5  l 20 series 2 parallel 1}
    M4   {model pfet_01v8_lvt w 0.5  l 20 series 2 parallel 1}
    M11  {model pfet_01v8_lvt w 0.5  l 20 series 2 parallel 1}
    M6C  {model pfet_01v8_lvt w 4    l 2  series 1 parallel 1}
    M7C  {model pfet_01v8_lvt w 4    l 2  series 1 parallel 1}
    M4C  {model pfet_01v8_lvt w 4    l 2  series 1 parallel 1}
    M11C {model pfet_01v8_lvt w 4    l 2  series 1 parallel 1}
    MBN  {model nfet_01v8_lvt w 1    l 8  series 1 parallel 1}
    MBP  {model pfet_01v8_lvt w 0.42 l 20 series 2 parallel 1}
    MSI1 {model pfet_01v8     w 1    l 0.5 series 1 parallel 1}
    MSI2 {model pfet_01v8     w 1    l 0.5 series 1 parallel 1}
    MSP  {model pfet_01v8_lvt w 0.5  l 20 series 1 parallel 1}
    CS   {model cap_mim_m3_1  w 10   l 10 series 1 parallel 1}
}

set predictions {
    tt      {process tt vdd 1.2 temp 27 iref 2.52e-9 vref 0.5304 vn1 0.0483 vn2 0.0246
             if1 3.08 if2 5.39 if3 8.85 if8 0.0296 if9 0.0739
             is {M1 8.2e-10 M2 2.2e-9 M3 2.2e-9 M8 8.5e-8 M9 3.4e-8}
             supply 1.2e-8 vref_ls 0.1 iref_ls 0.8 vref_tc 20 iref_tc 7000 vref_slope 5 iref_slope 7000 sigma_vref 2.2}
    ss_cold {process ss vdd 1.0 temp -40 iref 1.9e-9 vref 0.612 vn1 0.0392 vn2 0.0199
             if1 4.1 if2 7.0 if3 11.3 if8 0.012 if9 0.030
             is {M1 4.6e-10 M2 1.23e-9 M3 1.23e-9 M8 1.3e-7 M9 5.2e-8}
             supply 9.1e-9 vref_ls 0.15 iref_ls 1.1 vref_tc 24 iref_tc 7200 vref_slope -8 iref_slope 7200 sigma_vref 2.4}
    ff_hot  {process ff vdd 1.8 temp 85 iref 3.6e-9 vref 0.452 vn1 0.0579 vn2 0.0295
             if1 2.6 if2 4.6 if3 7.6 if8 0.051 if9 0.127
             is {M1 1.38e-9 M2 3.7e-9 M3 3.7e-9 M8 5.6e-8 M9 2.25e-8}
             supply 1.7e-8 vref_ls 0.12 iref_ls 0.9 vref_tc 18 iref_tc 6800 vref_slope 4 iref_slope 6800 sigma_vref 2.0}
}
