# The hot restart study's ideal sources from the record of a die's own
# power-up (benches/study/hot_restart.sh). Input: wrdata columns time VDDA time
# CI time CLAMP. Variables: tvdd, thold, tpu, toff, vdd, step (0 the figures
# only, 1 replay, 2 ideal ramp, 3 ideal ramp with the nodes held), delay, out (the SPICE lines),
# figures (name = number lines). Times of the record are taken from the first
# power-up, edge s0 = tvdd + thold to the second edge s1 = s0 + tpu + toff.
# Exits 1 on a garbled line, a record that ends before s1, or a missing
# release, crossing or fall.

function fail(message) {
    print "hot_restart_pwl: " message > "/dev/stderr"
    failed = 1
    exit 1
}

# the time at which column c crosses level, from below when up, after index i0
function crossing(c, level, up, i0,    i) {
    for (i = i0 + 1; i <= n; i++) {
        if ((up && value[c, i - 1] < level && value[c, i] >= level) ||
            (!up && value[c, i - 1] > level && value[c, i] <= level))
            return time[i - 1] + (level - value[c, i - 1]) * (time[i] - time[i - 1]) / (value[c, i] - value[c, i - 1])
    }
    return -1
}

function first_at(t,    i) {
    for (i = 1; i <= n; i++)
        if (time[i] >= t)
            return i
    return n
}

BEGIN {
    s0 = tvdd + thold
    s1 = s0 + tpu + toff
    n = 0
}

NF == 0 { next }

{
    if (NF != 6)
        fail("line " NR " has " NF " columns, not 6")
    for (k = 1; k <= 6; k++)
        if ($k !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/)
            fail("line " NR ": not a number: " $k)
    if ($1 + 0 != $3 + 0 || $1 + 0 != $5 + 0)
        fail("line " NR ": the three times differ")
    if (n > 0 && $1 + 0 <= time[n])
        next
    n++
    time[n] = $1 + 0
    value[1, n] = $2 + 0
    value[2, n] = $4 + 0
    value[3, n] = $6 + 0
}

END {
    if (failed)
        exit 1
    if (n < 3)
        fail("the record holds " n " time points")
    if (time[n] < s1)
        fail("the record ends at " time[n] " s, before the second edge at " s1 " s")
    i0 = first_at(s0)
    release = crossing(3, vdd / 2, 0, i0)
    t10 = crossing(1, 0.1 * vdd, 1, i0)
    t90 = crossing(1, 0.9 * vdd, 1, i0)
    fall = crossing(1, vdd / 2, 0, first_at(s0 + tpu))
    if (release < 0) fail("no release: CLAMP stays above VDD / 2 after the edge")
    if (t10 < 0 || t90 < 0) fail("VDDA does not cross 10 and 90 % of VDD after the edge")
    if (fall < 0 || fall >= s1) fail("VDDA does not fall below VDD / 2 before the second edge")
    release -= s0
    fall -= s0
    rise = t90 - t10
    printf "record_release_ns = %.4f\nrecord_start_ns = %.4f\nrecord_rise_ns = %.4f\nrecord_fall_ns = %.4f\n", \
        release * 1e9, (t10 - s0) * 1e9, rise * 1e9, fall * 1e9 > figures
    if (step == 0)
        exit 0
    print "VHG xdut.xsw_g vdd 0" > out
    if (step == 1) {
        # the record up to the second edge, then its first power-up again
        for (c = 1; c <= 2; c++) {
            print (c == 1 ? "VDA xdut.vdda 0 PWL(" : "VCI xdut.xsw_ci 0 PWL(") > out
            for (i = 1; i <= n && time[i] < s1; i++) {
                printf "+ %.12g %.9g\n", time[i], value[c, i] > out
                last = time[i]
            }
            # a point of the copy that does not come after the last one
            # written (the edges are corners of PWR_EN) is left out
            for (i = i0; i <= n && time[i] < s1; i++)
                if (time[i] + s1 - s0 > last * (1 + 1e-12))
                    printf "+ %.12g %.9g\n", time[i] + s1 - s0, value[c, i] > out
            print "+ )" > out
        }
        exit 0
    }
    start = release + delay
    full = rise / 0.8
    if (start + full >= fall - 10e-9)
        fail("the ramp, " start " s to " start + full " s after the edge, does not end before the fall at " fall " s")
    printf "ramp_start_ns = %.4f\nramp_full_ns = %.4f\n", start * 1e9, full * 1e9 > figures
    print "VDA xdut.vdda 0 PWL(0 0" > out
    for (k = 0; k < 2; k++) {
        base = k ? s1 : s0
        printf "+ %.12g 0 %.12g %.9g %.12g %.9g %.12g 0\n", base + start, base + start + full, vdd, \
            base + fall - 10e-9, vdd, base + fall > out
    }
    print "+ )" > out
    printf "VCI xdut.xsw_ci 0 PWL(0 0 %.12g %.9g\n", tvdd, vdd > out
    for (k = 0; k < 2; k++) {
        base = k ? s1 : s0
        printf "+ %.12g %.9g %.12g 0 %.12g 0 %.12g %.9g\n", base + start - 1e-9, vdd, base + start, \
            base + fall, base + fall + 1e-9, vdd > out
    }
    print "+ )" > out
    if (step == 3) {
        print "VHOLD hold 0 PWL(0 1" > out
        for (k = 0; k < 2; k++) {
            base = k ? s1 : s0
            printf "+ %.12g 1 %.12g 0 %.12g 0 %.12g 1\n", base + start - 1e-9, base + start, \
                base + fall + 100e-9, base + fall + 101e-9 > out
        }
        print "+ )" > out
    }
}
