# CPU figure of this shell and every child it has waited for
# times must run in this shell itself, because in a pipe or $( ) it reports a fresh subshell.
print_cpu() {
    local file
    file=$(mktemp)
    times > "$file"
    awk '{ for (i = 1; i <= NF; i++) { split($i, part, "m"); sub("s", "", part[2]); total += part[1] * 60 + part[2] } }
         END { printf "cpu_s = %.1f\n", total }' "$file"
    rm -f "$file"
}
