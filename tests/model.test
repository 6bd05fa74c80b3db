# Tests of the model bench's measurements: the INL and SNDR of model/analysis.py, its
# parameter reader, the unit sigma of benches/model/blocks.tcl and the agreement script's
# refusal of a run it cannot read

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set directory [makeDirectory model_cases]

# Run a Python snippet with model/ on the path; returns its output, or an error
proc python {code} {
    global root
    return [exec python3 -c "import sys; sys.path.insert(0, '[file join $root model]')\n$code" 2>@1]
}

# INL: transitions of an ideal 10-bit line read 0; one transition moved by +0.5 LSB reads
# 0.5, whichever end of the range it lies nearer, and the same -0.5 LSB reads 0.5 too
test inl-ideal {an ideal staircase has no INL} -body {
    python {
import analysis
levels = [0.5 + k for k in range(1, 1024)]
print(f"{analysis.inl(levels, 1, 1023):.6f}")
}
} -result 0.000000

test inl-moved {one transition moved by half an LSB reads 0.5 LSB} -body {
    python {
import analysis
out = []
for index, shift in ((100, 0.5), (900, 0.5), (500, -0.5)):
    levels = [float(k) for k in range(1, 1024)]
    levels[index] += shift
    out.append(f"{analysis.inl(levels, 1, 1023):.4f}")
print(" ".join(out))
}
} -result {0.5000 0.5000 0.5000}

test inl-slope {the INL is in LSB of the end-point line: a gain of 2 leaves it at 0.5} -body {
    python {
import analysis
levels = [2.0 * k for k in range(257, 768)]
levels[200] += 1.0
print(f"{analysis.inl(levels, 257, 767):.4f}")
}
} -result 0.5000

# SNDR: an ideal 10-bit quantiser on a -0.5 dBFS coherent sine gives about 6.02 N + 1.76 -
# 0.5 dB; a -40 dBc third harmonic brings it to 40 dB; the result does not depend on the
# code offset
test sndr-ideal {a quantised 10-bit sine reads about 61.5 dB} -body {
    python {
import numpy, analysis
n, cycles = 4096, 401
amplitude = 512 * 10 ** (-0.5 / 20)
codes = numpy.round(512 + amplitude * numpy.sin(2 * numpy.pi * cycles * numpy.arange(n) / n) - 0.5)
value = analysis.sndr(codes, cycles)
print("ok" if 60.8 < value < 62.2 else f"bad {value:.2f}")
}
} -result ok

test sndr-harmonic {a -40 dBc harmonic reads 40 dB} -body {
    python {
import numpy, analysis
n, cycles = 4096, 401
t = numpy.arange(n) / n
codes = 512 + 400 * numpy.sin(2 * numpy.pi * cycles * t) + 4 * numpy.sin(2 * numpy.pi * 3 * cycles * t)
print(f"{analysis.sndr(codes, cycles):.2f} {analysis.sndr(codes + 100, cycles):.2f}")
}
} -result {40.00 40.00}

# The parameter reader
test parameters-missing {a missing parameter file fails with its name} -body {
    python {
import analysis
try:
    analysis.read_parameters("/nonexistent/parameters.txt")
    print("read")
except analysis.ModelError as error:
    print(error)
}
} -result {no parameter file /nonexistent/parameters.txt}

test parameters-garbled {a value that is not a number fails with its line} -body {
    set path [file join $directory garbled.txt]
    set handle [open $path w]
    puts $handle "# a garbled parameter file\nunit_P_0 55.8\nunit_P_1 fifty"
    close $handle
    python "
import analysis
try:
    analysis.read_parameters('$path')
    print('read')
except analysis.ModelError as error:
    print(str(error).split(': ', 1)\[1\])
"
} -result {fifty is not a number}

test parameters-short {a file without every unit fails} -body {
    set path [file join $directory short.txt]
    set handle [open $path w]
    puts $handle "unit_P_0 55.8"
    close $handle
    python "
import analysis
try:
    analysis.read_parameters('$path')
    print('read')
except analysis.ModelError as error:
    print(str(error).split(' has ', 1)\[1\])
"
} -result {no unit_P_1}

# The unit sigma of the mismatch deck: 128 capacitances alternating 1.001 and 0.999 of
# 50 fF spread by 0.1% of the mean, in either order; a spread far outside the kit's fails
source [file join $root benches model blocks.tcl]
proc spread {first second} {
    set values {}
    for {set unit 0} {$unit < 128} {incr unit} {
        dict set values cap$unit [expr {50e-15 * ($unit % 2 ? $second : $first)}]
    }
    return $values
}

test sigma-known {units at plus and minus 0.1% spread by 0.1%} -body {
    set one [blocks::sigma [spread 1.001 0.999]]
    set other [blocks::sigma [spread 0.999 1.001]]
    list [format %.4f [dict get $one unit_sigma_pct]] [format %.4f [dict get $other unit_sigma_pct]] \
        [format %.3f [dict get $one unit_sigma_mean_ff]]
} -result {0.1004 0.1004 50.000}

test sigma-nomismatch {equal units fail: the kit's mismatch did not act} -body {
    blocks::sigma [spread 1.0 1.0]
} -returnCodes error -match glob -result {the units spread by 0.0000%*}

# The agreement script without a run to read
test agree-missing {the agreement script fails without the dc bench's deck} -body {
    set run [file join $directory agree_empty]
    file mkdir $run
    set code [catch {exec env SIGNOFF_DIR=$run SIGNOFF_CORNER=tt tclsh [file join $root benches model agree.tcl] 2>@1} output]
    list $code [string match "*no deck*" $output]
} -result {1 1}

cleanupTests
