# Kit compositions: equivalence and area

yosys -import
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

foreach gate {th22 th22n th23 th23w2} {
    # prove the composition against the function
    design -reset
    read_liberty -ignore_miss_func $lib
    read_verilog doc/kit/compositions.v
    hierarchy -check
    flatten
    opt_clean
    equiv_make ${gate}_function ${gate}_kit ${gate}_equiv
    hierarchy -top ${gate}_equiv
    equiv_simple
    equiv_status -assert

    # report the area
    design -reset
    read_liberty -lib $lib
    read_verilog doc/kit/compositions.v
    hierarchy -top ${gate}_kit
    tee -o build/kit/${gate}.stat stat -liberty $lib
}
