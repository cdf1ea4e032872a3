package require tcltest 2.5
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools datasheet.tcl]

proc scratch {name text} {
    set path [tcltest::makeFile {} $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# TYPICAL FIGURE
test datasheet-1.1 {typical is the largest value at tt sample 1, in either order} -body {
    list \
        [datasheet::typical {{"tt sample 1" 0.2 LSB} {"tt sample 1" 0.5 LSB} {"ss_hot sample 1" 0.9 LSB}} 0] \
        [datasheet::typical {{"tt sample 1" 0.5 LSB} {"tt sample 1" 0.2 LSB} {"tt sample 2" 0.9 LSB}} 0]
} -result {0.5 0.5}

test datasheet-1.2 {a row with a lower limit takes its smallest value} -body {
    list \
        [datasheet::typical {{tt 80.1 dB} {tt 73.7 dB}} 1] \
        [datasheet::typical {{tt 73.7 dB} {tt 80.1 dB}} 1]
} -result {73.7 73.7}

test datasheet-1.3 {no value at tt gives an empty figure} -body {
    datasheet::typical {{"ss_cold sample 1" 0.3 LSB}} 0
} -result {}

test datasheet-1.4 {figures keep five significant digits, whole numbers no fraction} -body {
    list [datasheet::plain 244.0] [datasheet::plain -3.0] [datasheet::plain 0.1393] [datasheet::plain 65.5562] [datasheet::plain 1.87e-06]
} -result {244 -3 0.1393 65.556 1.87e-06}

test datasheet-1.5 {typical takes tt at every temperature but no other sample} -body {
    datasheet::typical {{"tt temp=-40" 50.1 dB} {"tt temp=85" 47.0 dB} {"tt sample 10" 30.0 dB} {"ff_cold temp=85" 44.6 dB}} 1
} -result {47}

# ROWS WITH NO LIMIT
test datasheet-2.1 {the greatest value comes with its place, in either order} -body {
    list \
        [datasheet::greatest {{"tt sample 1" 0.99 LSB} {"tt sample 2" 1.35 LSB}}] \
        [datasheet::greatest {{"tt sample 2" 1.35 LSB} {"tt sample 1" 0.99 LSB}}]
} -result {{1.35 {tt sample 2}} {1.35 {tt sample 2}}}

# SIGNOFF FILES
test datasheet-3.1 {a table row keeps an escaped bar in its text} -body {
    set path [scratch table.md "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n| \\|INL\\| after calibration | at most 1 | 0.33 | LSB | ss_hot sample 2 | 0.14 | 0.33 | met on the schematic |\n"]
    dict get [datasheet::table_rows $path] "|INL| after calibration"
} -result {{|INL| after calibration} {at most 1} 0.33 LSB {ss_hot sample 2} 0.14 0.33 {met on the schematic}}

test datasheet-3.2 {a table line with a missing column fails} -body {
    set path [scratch short.md "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n| power | at most 1.6 | 1.18 | mW | tt | 1.17 | met |\n"]
    datasheet::table_rows $path
} -returnCodes error -match glob -result {*a table line with 7 columns*}

test datasheet-3.3 {values keep every run of a row} -body {
    set path [scratch values.csv "row,where,value,unit,netlist\ninl,tt sample 1,0.1393,LSB,schematic\ninl,tt sample 2,0.2527,LSB,schematic\n"]
    dict get [datasheet::value_rows $path] inl
} -result {{{tt sample 1} 0.1393 LSB} {{tt sample 2} 0.2527 LSB}}

test datasheet-3.4 {a values file without its header fails} -body {
    set path [scratch headless.csv "inl,tt sample 1,0.1393,LSB,schematic\n"]
    datasheet::value_rows $path
} -returnCodes error -match glob -result {*does not start with the values header*}

test datasheet-3.5 {a missing values file fails} -body {
    datasheet::value_rows [file join [tcltest::temporaryDirectory] no_such_values.csv]
} -returnCodes error -match glob -result {*cannot read*}

test datasheet-3.6 {spec rows come from [[spec]] blocks only} -body {
    set path [scratch limits.toml "\[\[corner\]\]\nname = \"tt\"\n\n\[\[spec\]\]\nname = \"inl\"\nfigure = \"dac.inl_lsb\"\nabout = \"|INL| after calibration\"\n\n\[\[bench\]\]\nname = \"dac\"\n"]
    datasheet::spec_rows [list $path]
} -result {{name inl figure dac.inl_lsb about {|INL| after calibration}}}

cleanupTests
