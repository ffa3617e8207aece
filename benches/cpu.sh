# CPU TIME
# Sourced by the shell benches, which print their CPU seconds when they exit. bash's times builtin
# gives the shell's own time and that of every process it has waited for. It must run in this
# shell, not in a command substitution, which would fork and report the fork's times.
print_cpu_seconds() {
    local status=$? file
    file="${SIGNOFF_DIR:-${TMPDIR:-/tmp}}/.cpu_times.$$"
    times > "$file"
    awk 'function seconds(text,  parts) {
            split(text, parts, "m")
            return parts[1] * 60 + substr(parts[2], 1, length(parts[2]) - 1)
        }
        { total += seconds($1) + seconds($2) }
        END { printf "cpu_seconds = %.1f\n", total }' "$file"
    rm -f "$file"
    return "$status"
}
trap print_cpu_seconds EXIT
