# Hand-written first sizing of olive_ref (doc/first_sizing.rst); the sweep will write this file later.
# Each device: model, W and L of one segment in um, segments in series, units in parallel.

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
