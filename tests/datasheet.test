# datasheet.test -- tcltest cases of scripts/datasheet.tcl: its readers (configurations,
# values.csv, report.json, the model's cal.txt, frequency data, decks' parameters, signoff's
# `where`), its linearity measurement, and a whole datasheet made from a small synthetic run.
#
# The inputs are hand-written in tests/cases/datasheet/ (README of tests/cases): broken files
# beside good ones, each broken one failing with its reason. The synthetic run folder run/ holds
# one point of each bench that the plots read, and commit.txt beside it the commit it ran; its
# linearity.dat is written by write_linearity below (the test linearity-case-current fails while
# the committed file differs). readme.md and readme_nomarker.md are READMEs with and without the
# results section's markers. Run by tests/all.tcl.

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases datasheet]
source [file join $root scripts datasheet.tcl]
cd $root

proc case {name} {file join $::cases $name}

# ok when A is within TOL of B, else what was got.
proc near {a b tol} {
    if {[string is double -strict $a] && abs($a - $b) <= $tol} {return ok}
    return "got $a, want $b +- $tol"
}

proc near_lists {a b tol} {
    if {[llength $a] != [llength $b]} {return "got $a, want $b"}
    foreach x $a y $b {
        if {[near $x $y $tol] ne "ok"} {return "got $a, want $b"}
    }
    return ok
}

# The linearity case: a 100 kHz clock (P = 10 us) sampled 4 times a period; dC at -100 fF for
# 6 periods, then -75..+100 fF in steps of 25 fF for 4 periods each, then -100 fF again for 4;
# vd = G*dC + Q*(dC/100 fF)^2 with G = 1.2e12 V/F (2*Vp/Cf at Vp = 0.6 V, Cf = 1 pF) and
# Q = 1.2 mV. With skip_periods = 1, every level's mean is its value exactly. The even term
# leaves the least-squares slope at G and lifts the line by Q*mean(u^2) = 0.41667*Q (u = dC/100 fF
# = -1..1 by 0.25), so the deviations are Q*(u^2 - 0.41667) over the full scale G*100 fF = 120 mV:
# +0.58333 % at u = +-1, -0.41667 % at 0.
proc write_linearity {file} {
    set P 1e-5
    set levels [list -100 -75 -50 -25 0 25 50 75 100 -100]
    set fd [open $file w]
    fconfigure $fd -translation lf
    puts $fd " [format %-15s time] [format %-15s vd] [format %-15s dcs]"
    set i 0
    foreach level $levels n [list 24 16 16 16 16 16 16 16 16 16] {
        set dc [expr {$level * 1e-15}]
        set u [expr {$level / 100.0}]
        set vd [expr {1.2e12 * $dc + 1.2e-3 * $u * $u}]
        for {set k 0} {$k < $n} {incr k} {
            puts $fd [join [lmap v [list [expr {$i * $P / 4}] $vd $dc] {format "% .8e" $v}] " "]
            incr i
        }
    }
    close $fd
}

proc slurp {file} {
    set fd [open $file r]
    set text [read $fd]
    close $fd
    return $text
}

# Runs scripts/datasheet.tcl with ARGS; {exit-status output}.
proc datasheet {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root scripts datasheet.tcl] {*}$args 2>@1} out]
    list $status [regsub {\nchild process exited abnormally$} $out {}]
}

# A copy of the synthetic run folder in the temporary directory, NAME/run, with the commit file
# beside it (NAME/commit.txt), for cases that break them.
proc run_copy {name} {
    set top [file join [temporaryDirectory] $name]
    file delete -force $top
    file mkdir $top
    file copy [case run] [file join $top run]
    file copy [case commit.txt] [file join $top commit.txt]
    return [file join $top run]
}

# ------------------------------------------------------------------------ configurations

test config-include {rows of a configuration and its include, in order, with their fields} -body {
    set rows [datasheet::rows [datasheet::read_config [case rows.toml]]]
    list [dict keys $rows] [dict get $rows nonlinearity figure] [dict get $rows nonlinearity max] \
        [dict get $rows nonlinearity min] [dict get $rows nonlinearity about] \
        [dict get $rows offset statistic] [dict get $rows noise stretch] [dict get $rows gain_pos config]
} -result {{nonlinearity offset residual_p230 residual_m170 ota_pm cmfb_pm buffer_pm supply model_gain noise gain_pos} linearity.inl_pct 0.5 {} {largest deviation from the least-squares line # not a comment} 3sigma 1 tests/cases/datasheet/rows.toml}

test config-corners {corners with their process, supply, temperature and passives} -body {
    datasheet::corners [datasheet::read_config [case rows.toml]]
} -result {typ {process tt vdd 1.2 temp 27.0 res {} cap {}} slow {process ss vdd 1.08 temp -40.0 res wcs cap wcs}}

test config-unread-line {a line the reader does not know fails with its place} -body {
    datasheet::read_config [case bad.toml]
} -returnCodes error -match glob -result {*bad.toml line 5: cannot read the value of min: *}

test config-twice {a row given twice fails} -body {
    datasheet::rows [datasheet::read_config [case twice.toml]]
} -returnCodes error -match glob -result {*twice.toml line 6: row gain_pos is given twice}

test config-missing {a missing configuration fails} -body {
    datasheet::read_config [case nowhere.toml]
} -returnCodes error -match glob -result {no configuration */nowhere.toml}

test config-missing-include {a missing included file fails} -body {
    datasheet::read_config [case noinclude.toml]
} -returnCodes error -match glob -result {*noinclude.toml line 2: no configuration */nowhere.toml}

test toml-values {the value forms of the configurations} -body {
    lmap v {{"a \"b\" # c"} 100e3 -40 230e-15 true false {{fclk = 100e3}} {["typ", "slow"]}} {
        datasheet::toml_value $v
    }
} -result {{a "b" # c} 100000.0 -40.0 2.3e-13 1 0 {{fclk = 100e3}} {["typ", "slow"]}}

test toml-bad-values {values that are none of the forms fail} -body {
    lmap v {typ {"open} {[1, 2} 1.2.3 {[1] x}} {
        expr {[catch {datasheet::toml_value $v}] ? "fails" : "reads"}
    }
} -result {fails fails fails fails fails}

# ------------------------------------------------------------------------ values.csv

test values-read {signoff's values.csv: CRLF lines, a quoted where, numbers} -body {
    set vs [datasheet::read_values [case values.csv]]
    list [llength $vs] [lindex $vs 0] [dict get [lindex $vs 3] where] [dict get [lindex $vs 4] value]
} -result {6 {row gain_pos where typ value -1.2385982 unit % netlist schematic} {slow, 3sigma of 30 samples} 2.74}

test values-missing {a missing values.csv fails} -body {
    datasheet::read_values [case nowhere.csv]
} -returnCodes error -match glob -result {no values file */nowhere.csv}

test values-garbled {a line of four fields fails with its number} -body {
    datasheet::read_values [case values_short.csv]
} -returnCodes error -match glob -result {*values_short.csv line 3: not five comma-separated fields: gain_pos,slow,-1.17,%}

test values-nan {a value that is not a number fails} -body {
    datasheet::read_values [case values_nan.csv]
} -returnCodes error -match glob -result {*values_nan.csv line 3: value: "nan" is not a number}

test values-header {another header fails} -body {
    datasheet::read_values [case values_header.csv]
} -returnCodes error -match glob -result {*values_header.csv: the header is not row,where,value,unit,netlist: *}

test values-empty {a header alone fails} -body {
    datasheet::read_values [case values_empty.csv]
} -returnCodes error -match glob -result {*values_empty.csv holds no values}

test values-netlist {an unknown netlist kind fails} -body {
    datasheet::read_values [case values_netlist.csv]
} -returnCodes error -match glob -result {*line 2: netlist "extracted" is none of schematic, configured, layout}

# ------------------------------------------------------------------------ where

test where-forms {signoff's points: corner, changes, a sample, a statistic, and the folder} -body {
    lmap w {typ {typ vdd=1.08} {typ mis=-1.7e-13 fclk=250000.0} {slow sample 3} {slow, 3sigma of 30 samples}} {
        datasheet::where $w
    }
} -result {{corner typ changes {} statistic {} folder typ} {corner typ changes {vdd 1.08} statistic {} folder typ_vdd_1.08} {corner typ changes {mis -1.7e-13 fclk 250000.0} statistic {} folder typ_mis_-1.7e-13_fclk_250000.0} {corner slow changes {sample 3} statistic {} folder slow_sample_3} {corner slow changes {} statistic {3sigma of 30 samples} folder slow}}

test where-conditions {the conditions in words} -body {
    lmap w {typ {typ vdd=1.08} {typ mis=-1.7e-13 fclk=250000.0} {slow, 3sigma of 30 samples}} {
        datasheet::conditions [datasheet::where $w]
    }
} -result {{} {VDD = 1.08 V} {C1 - C2 = -170 fF, fclk = 250 kHz} {mean -/+ 3 sigma of 30 samples}}

test where-garbled {a point that is not signoff's fails} -body {
    datasheet::where "typ vdd 1.08"
} -returnCodes error -result {where "typ vdd 1.08": cannot read "vdd"}

# ------------------------------------------------------------------------ report.json

test report-read {verdict, name and checks, and the file's time} -body {
    set r [datasheet::read_report [case report.json]]
    list [dict get $r verdict] [dict get $r name] [dict get $r checks drc status] \
        [expr {[dict get $r mtime] == [file mtime [case report.json]]}]
} -result {OPEN rocap pass 1}

test report-missing {a missing report.json fails} -body {
    datasheet::read_report [case nowhere.json]
} -returnCodes error -match glob -result {no report */nowhere.json}

test report-noverdict {a report without a verdict fails} -body {
    datasheet::read_report [case report_noverdict.json]
} -returnCodes error -match glob -result {*report_noverdict.json has no "verdict"}

test report-cut {a report cut short fails} -body {
    datasheet::read_report [case report_cut.json]
} -returnCodes error -match glob -result {*report_cut.json is not JSON: *}

# ------------------------------------------------------------------------ cal.txt

test cal-read {the model's calibration table, column by column} -body {
    set cal [datasheet::read_cal [case cal.txt]]
    list [dict get $cal mis] [dict get $cal periods] [dict get $cal residual] [dict get $cal ok]
} -result {{-2 -1 0 1 2} {13 13 13 13 13} {-0.3003 -0.1502 0.0 0.1502 0.3003} {1 1 1 1 0}}

test cal-missing {a missing cal.txt fails and names the bench that writes it} -body {
    datasheet::read_cal [case nowhere.txt]
} -returnCodes error -match glob -result {no calibration table of the model bench (model/POINT/cal.txt) */nowhere.txt}

test cal-garbled {a field that is not a number fails with its line} -body {
    datasheet::read_cal [case cal_garbled.txt]
} -returnCodes error -match glob -result {*cal_garbled.txt line 3 is not `mis_ff code periods residual_mv ok`: -1 0 13 -0.15O2 1}

test cal-gap {a case left out fails} -body {
    datasheet::read_cal [case cal_gap.txt]
} -returnCodes error -match glob -result {*cal_gap.txt line 3: C1 - C2 = 0 fF after -2 fF; the table steps by 1 fF}

test cal-header {another header fails} -body {
    datasheet::read_cal [case cal_header.txt]
} -returnCodes error -match glob -result {*cal_header.txt: the header is not `# mis_ff code periods residual_mv ok`: *}

test cal-cut {a table cut inside its last line fails} -body {
    datasheet::read_cal [case cal_cut.txt]
} -returnCodes error -match glob -result {*cal_cut.txt does not end with a newline*}

# ------------------------------------------------------------------------ frequency data

test spectrum-read {a noise spectrum through rocap::read_data, under its own names} -body {
    set d [datasheet::read_spectrum [case spectrum.dat]]
    list [dict keys $d] [near_lists [dict get $d frequency] {0.1 1 10} 1e-12] \
        [near_lists [dict get $d onoise_spectrum] {1.5e-5 5e-6 2e-6} 1e-18]
} -result {{frequency onoise_spectrum} ok ok}

test spectrum-missing {a missing spectrum fails} -body {
    datasheet::read_spectrum [case nowhere.dat]
} -returnCodes error -match glob -result {no data file */nowhere.dat}

test spectrum-garbled {a field that is not a number fails, naming the file itself} -body {
    datasheet::read_spectrum [case spectrum_garbled.dat]
} -returnCodes error -match glob -result {read_data: */tests/cases/datasheet/spectrum_garbled.dat holds a field that is not a number (nan)}

test spectrum-time {a transient's data is no spectrum} -body {
    datasheet::read_spectrum [case spectrum_time.dat]
} -returnCodes error -match glob -result {*spectrum_time.dat has no header of vector names starting with frequency}

test loop-crossover {unity gain and the phase there, on the synthetic loop} -body {
    set d [datasheet::read_spectrum [case run/spec/loop/typ/loop.dat]]
    lassign [datasheet::crossover [dict get $d frequency] [dict get $d mdm] [dict get $d pdm]] f p
    # 1000/(1 + jf/1 kHz) reaches 1 at 999.9995 kHz, where the phase margin is 90.06 deg
    list [near $f 1e6 0.02e6] [near $p 90.06 0.3]
} -result {ok ok}

test loop-no-crossover {a magnitude that never falls through 1} -body {
    datasheet::crossover {1 10 100} {0.5 0.4 0.3} {90 90 90}
} -result {}

# ------------------------------------------------------------------------ decks

test param-read {a deck's parameter, given twice alike} -body {
    set f [file join [temporaryDirectory] twice.sp]
    set fd [open $f w]
    puts $fd "* deck\n.param fclk=100000.0\n.param vdd=1.2\n.param fclk = 1e5"
    close $fd
    list [datasheet::param $f fclk] [datasheet::param $f vdd]
} -result {100000.0 1.2}

test param-disagree {two values of one parameter fail} -body {
    set f [file join [temporaryDirectory] disagree.sp]
    set fd [open $f w]
    puts $fd "* deck\n.param fclk=100000.0\n.param fclk=250000.0"
    close $fd
    datasheet::param $f fclk
} -returnCodes error -match glob -result {*disagree.sp sets fclk to 100000.0 and 250000.0}

test param-none {a deck without the parameter fails} -body {
    datasheet::param [case run/spec/loop/typ/run.sp] temp
} -returnCodes error -match glob -result {*run.sp sets no .param temp}

test origin-labels {where figures come from: schematic, the core extracted, the model} -body {
    list [datasheet::origin [case run] linearity schematic] [datasheet::origin [case run] loop schematic] \
        [datasheet::origin [case run] model schematic] [datasheet::origin [case run] linearity configured]
} -result {{schematic, core extracted} schematic model {extracted layout (core)}}

test origin-missing {a bench without a run folder fails} -body {
    datasheet::origin [case run] supply schematic
} -returnCodes error -match glob -result {no run folder of bench supply under */spec/supply}

# ------------------------------------------------------------------------ linearity

test linearity-case-current {the committed linearity.dat is what write_linearity writes} -body {
    set f [file join [temporaryDirectory] linearity.dat]
    write_linearity $f
    expr {[slurp $f] eq [slurp [case run/spec/linearity/typ_vdd_1.08/linearity.dat]]}
} -result 1

test linearity-measure {levels, line, deviations and inl_pct as post.tcl measures them} -body {
    set m [datasheet::linearity [case run/spec/linearity/typ_vdd_1.08]]
    set u {-1 -0.75 -0.5 -0.25 0 0.25 0.5 0.75 1}
    list [near_lists [dict get $m xs] [lmap x $u {expr {$x * 1e-13}}] 1e-20] \
        [near_lists [dict get $m ys] [lmap x $u {expr {0.12 * $x + 1.2e-3 * $x * $x}}] 1e-12] \
        [near [dict get $m slope] 1.2e12 1e3] [near [dict get $m intercept] 0.5e-3 1e-12] \
        [near [dict get $m fs] 0.12 1e-12] [near [dict get $m inl_pct] 0.583333 1e-5] \
        [near_lists [dict get $m dev] [lmap x $u {expr {(1.2 * $x * $x - 0.5) / 1.2}}] 1e-6] \
        [dict get $m fclk] [dict get $m vdd] [near [dict get $m cf_eff] 1e-12 1e-20]
} -result {ok ok ok ok ok ok ok 100000.0 1.08 ok}

test linearity-post-disagrees {an inl_pct that differs from the run's post.log fails} -body {
    set dir [run_copy lin_post]
    set fd [open [file join $dir spec linearity typ_vdd_1.08 post.log] w]
    puts $fd "inl_pct = 0.6"
    close $fd
    datasheet::linearity [file join $dir spec linearity typ_vdd_1.08]
} -returnCodes error -match glob -result {*inl_pct comes out 0.58333* here and 0.6 in its post.log}

test linearity-missing {a run without its data file fails} -body {
    set dir [run_copy lin_missing]
    file delete [file join $dir spec linearity typ_vdd_1.08 linearity.dat]
    datasheet::linearity [file join $dir spec linearity typ_vdd_1.08]
} -returnCodes error -match glob -result {read_data: no data file */linearity.dat}

# ------------------------------------------------------------------------ the datasheet

test gnuplot-absent {without gnuplot the plots fail with a clear message} -body {
    set saved $::env(PATH)
    set ::env(PATH) [file join [temporaryDirectory] empty]
    auto_reset
    set status [catch {datasheet::gnuplot} message]
    set ::env(PATH) $saved
    auto_reset
    list $status $message
} -result {1 {gnuplot is not installed (Debian package gnuplot-nox): the datasheet's plots cannot be made}}

test datasheet-whole {a datasheet and its plots from the synthetic run} -body {
    set out [file join [temporaryDirectory] ds]
    file delete -force $out
    lassign [datasheet -config [case rows.toml] -out [file join $out datasheet.md] \
        -plots [file join $out plots] -work [file join $out work] [case run]] status text
    set md [slurp [file join $out datasheet.md]]
    set pngs [lsort [glob -tails -directory [file join $out plots] *.png]]
    set marked [lmap p $pngs {
        expr {[lsearch -exact [concat {*}[png::getComments [file join $out plots $p]]] \
            "generated by scripts/datasheet.tcl"] >= 0}
    }]
    list $status $pngs $marked \
        [string match "<!-- Generated by scripts/datasheet.tcl*" $md] \
        [regexp -line {^\| nonlinearity \| linearity.inl_pct \| <= 0.5 % FS \| VDD = 1.08 V \| 0.5833 \| - \| schematic, core extracted \| missed \|$} $md] \
        [regexp -line {^\| offset \| .* \| - \| - \| *\| no value \|$} $md] \
        [regexp -line {^\| supply \| .* no value: there is no \[\[bench\]\] named supply yet \|$} $md] \
        [regexp -line {^\| model_gain \| model.gain_diff_pct \| \+-2 % \| +\| 0.4 \| - \| model \| met \|$} $md] \
        [regexp -line {^\| noise \| .* \| met \(stretch\) \|$} $md] \
        [string match "*ESTIMATE*ngspice has no periodic noise analysis*" $md] \
        [regexp {Run: sign-off run `tests/cases/datasheet/run` of rocap at commit 1234abc \(report.json of [^,]+, SIGNOFF OPEN\); bench linearity at typ vdd=1.08\. Source: schematic, core extracted\.} $md] \
        [string match "<!-- Generated by scripts/datasheet.tcl (make datasheet) from tests/cases/datasheet/run at commit 1234abc;*" $md] \
        [string first "at generation" $md] [string first $::root $md]
} -result {0 {loop_buf.png loop_cm.png loop_dm.png noise.png residual.png transfer.png} {1 1 1 1 1 1} 1 1 1 1 1 1 1 1 1 -1 -1}

test datasheet-no-cal {a run of the model bench without cal.txt fails, and writes nothing} -body {
    set dir [run_copy nocal]
    file delete [file join $dir spec model typ cal.txt]
    set out [file join [temporaryDirectory] ds_nocal]
    file delete -force $out
    lassign [datasheet -config [case rows.toml] -out [file join $out datasheet.md] \
        -plots [file join $out plots] -work [file join $out work] $dir] status text
    list $status $text [file exists [file join $out datasheet.md]] [file exists [file join $out plots]]
} -match glob -result {1 {datasheet.tcl: no calibration table of the model bench (model/POINT/cal.txt) */nocal/run/spec/model/typ/cal.txt} 0 0}

test datasheet-no-report {a folder without report.json is refused unless -sim} -body {
    set dir [run_copy noreport]
    file delete [file join $dir report.json]
    set out [file join [temporaryDirectory] ds_noreport]
    lassign [datasheet -config [case rows.toml] -out [file join $out datasheet.md] \
        -plots [file join $out plots] -work [file join $out work] $dir] status text
    lassign [datasheet -sim -config [case rows.toml] -out [file join $out datasheet.md] \
        -plots [file join $out plots] -work [file join $out work] $dir] status2 text2
    list $status $text $status2 [string match "*`signoff sim` run `*noreport/run` at commit 1234abc*no verdict*" [slurp [file join $out datasheet.md]]]
} -match glob -result {1 {datasheet.tcl: */noreport/run has no report.json: it is not the folder of a completed `signoff run`*} 0 1}

test datasheet-unknown-row {a value of a row that no configuration has fails} -body {
    set dir [run_copy unknownrow]
    set fd [open [file join $dir spec values.csv] a]
    puts -nonewline $fd "startup,typ,5.0,uA,schematic\r\n"
    close $fd
    datasheet -config [case rows.toml] -work [file join [temporaryDirectory] ds_unknown] $dir
} -match glob -result {1 {datasheet.tcl: */values.csv: row startup is in no configuration (tests/cases/datasheet/rows.toml)}}

# ------------------------------------------------------------------------ the runs' commit and names

test commit-read {commit.txt: the commit, the time it was written, the tree} -body {
    set c [datasheet::read_commit [case commit.txt]]
    list [dict get $c commit] [clock format [dict get $c date] -format "%Y-%m-%d %H:%M:%S" -timezone :UTC] \
        [dict get $c tree]
} -result {1234abc {2026-12-23 23:22:05} clean}

test commit-garbled {a commit file in another form fails} -body {
    datasheet::read_commit [case commit_garbled.txt]
} -returnCodes error -match glob -result {*commit_garbled.txt is not `commit HASH`, `date YYYY-MM-DD HH:MM:SS UTC`, `tree clean|N modified`: *}

test commit-missing {a run folder without commit.txt beside it fails, and nothing is written} -body {
    set dir [run_copy nocommit]
    file delete [file join [file dirname $dir] commit.txt]
    set out [file join [temporaryDirectory] ds_nocommit]
    file delete -force $out
    lassign [datasheet -config [case rows.toml] -out [file join $out datasheet.md] \
        -plots [file join $out plots] -work [file join $out work] $dir] status text
    list $status $text [file exists [file join $out datasheet.md]] [file exists [file join $out plots]]
} -match glob -result {1 {datasheet.tcl: no */nocommit/commit.txt: the commit that the runs beside it ran is unknown (`make check` writes it before its sign-off runs;*} 0 0}

test commit-later {a commit file written after the run ended names a later run, and fails} -body {
    set dir [run_copy latecommit]
    file mtime [file join $dir report.json] [clock scan "2026-12-23 23:00:00" -format "%Y-%m-%d %H:%M:%S" -timezone :UTC]
    datasheet -config [case rows.toml] -work [file join [temporaryDirectory] ds_late] $dir
} -match glob -result {1 {datasheet.tcl: */latecommit/commit.txt was written at 2026-12-23 23:22 UTC, after the run in *latecommit/run ended (2026-12-23 23:00 UTC): it names a later run}}

test commit-modified {a run from a modified tree says so} -body {
    set dir [run_copy modified]
    set fd [open [file join [file dirname $dir] commit.txt] w]
    puts $fd "commit 1234abc\ndate 2026-12-23 23:22:05 UTC\ntree 3 modified"
    close $fd
    datasheet::describe [datasheet::run $dir 0]
} -match glob -result {sign-off run `*modified/run` of rocap at commit 1234abc with 3 tracked file(s) modified (report.json of *, SIGNOFF OPEN)}

test run-name {a run folder by its path in the project that ran it, never an absolute path} -body {
    list [datasheet::run_name [file join $::root build signoff rocap]] \
        [datasheet::run_name /elsewhere/ci/build/signoff/core] \
        [datasheet::run_name /elsewhere/build/x/build/signoff/rocap]
} -result {build/signoff/rocap build/signoff/core build/signoff/rocap}

test run-name-none {a folder outside the project and outside any build folder has no name} -body {
    datasheet::run_name /elsewhere/runs/rocap
} -returnCodes error -result {run folder /elsewhere/runs/rocap lies neither under the project nor in a build folder: it has no name relative to a project}

# ------------------------------------------------------------------------ the README's results

test readme-section {the README's marked section is rewritten, the rest kept} -body {
    set out [file join [temporaryDirectory] ds_readme]
    file delete -force $out
    file mkdir $out
    set readme [file join $out README.md]
    file copy [case readme.md] $readme
    lassign [datasheet -config [case rows.toml] -out [file join $out datasheet.md] \
        -plots [file join $out plots] -work [file join $out work] -readme $readme [case run]] status text
    set md [slurp $readme]
    set before [lindex [split [slurp [case readme.md]] \n] 0]
    list $status [string match "$before\n\nText before the results.\n\n<!-- results: generated by scripts/datasheet.tcl*" $md] \
        [string match "*\n<!-- end of results -->\n\nText after the results.\n" $md] \
        [string first "Not written yet" $md] \
        [regexp {From the sign-off run `tests/cases/datasheet/run` of rocap at commit 1234abc \(report.json of [^,]+, SIGNOFF OPEN\)\. Rows: 7 met, 1 missed, 3 without a value \(stretch} $md] \
        [regexp -line {^\| row \| limit \| typ \| slow \| status \|$} $md] \
        [regexp -line {^\| nonlinearity \| <= 0.5 % FS \| 0.5833 \| - \| missed \|$} $md] \
        [regexp -line {^\| noise \| <= 50 uV \| [0-9.]+ \| - \| met \(stretch\) \|$} $md]
} -result {0 1 1 -1 1 1 1 1}

test readme-no-markers {a README without its markers fails, and nothing is written} -body {
    set out [file join [temporaryDirectory] ds_readme_nomarker]
    file delete -force $out
    file mkdir $out
    set readme [file join $out README.md]
    file copy [case readme_nomarker.md] $readme
    lassign [datasheet -config [case rows.toml] -out [file join $out datasheet.md] \
        -plots [file join $out plots] -work [file join $out work] -readme $readme [case run]] status text
    list $status $text [expr {[slurp $readme] eq [slurp [case readme_nomarker.md]]}] \
        [file exists [file join $out datasheet.md]]
} -match glob -result {1 {datasheet.tcl: */README.md has not one `<!-- results: generated by scripts/datasheet.tcl ...` line and, below it, one `<!-- end of results -->` line: its results section cannot be written} 1 0}

test readme-sim {the README's results are never made from `signoff sim` folders} -body {
    datasheet -sim -readme [file join [temporaryDirectory] README.md] [case run]
} -result {1 {datasheet.tcl: -readme with -sim: the README's results come from sign-off runs only}}

cleanupTests
