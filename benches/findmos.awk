# MOS devices found by their nets
#
# Reads ngspice's expanded listing (listing e) and writes two control files:
# the saves of the saturation voltage of every device whose gate, drain and
# source nets match a group, and the lets that form each group's largest
# saturation voltage point by point once the transient has run. Drain and
# source are matched in either order, because an extracted netlist may swap
# them. A group is given as name:drain:gate:source, and ground as 0.

BEGIN {
    if (template == "") {
        template = "@%s[vdss]"
    }
    count = split(groups, words, " ")
    for (i = 1; i <= count; i++) {
        split(words[i], part, ":")
        name[i] = part[1]
        drain[i] = part[2]
        gate[i] = part[3]
        source[i] = part[4]
    }

    # Write scripts, which source runs on the loaded circuit
    print "*ng_script" > saves
    print "*ng_script" > forms
    for (i = 1; i <= count; i++) {
        print "let found_" name[i] " = 0" > forms
        print "let sat_" name[i] " = 0 * time" > forms
    }
}

# Device lines: number, colon, name, drain, gate, source, bulk, model
$2 == ":" && $8 ~ /mos/ {
    for (i = 1; i <= count; i++) {
        if ($5 != gate[i]) {
            continue
        }
        if (!(($4 == drain[i] && $6 == source[i]) || ($4 == source[i] && $6 == drain[i]))) {
            continue
        }
        vector = sprintf(template, $3)
        group = "sat_" name[i]
        print "save " vector > saves
        print "let sat_now = abs(" vector ")" > forms
        print "let " group " = " group " + (sat_now - " group ") * (sat_now gt " group ")" > forms
        print "let found_" name[i] " = found_" name[i] " + 1" > forms
        print "echo \"findmos: " name[i] " is " $3 "\"" > forms
    }
}
