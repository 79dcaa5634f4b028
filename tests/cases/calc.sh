# arithmetic in awk printed as python3 prints it, the shortest text that reads back as the same
# double and .0 on a whole float, since ngspice reads 118.0n and 118n a bit apart; a python3 start
# costs more than the decks here
calc() {
    awk "BEGIN { x = $1; float = index(\"$1\", \".\") > 0; "'
        for (p = 15; p < 17 && sprintf("%." p "g", x) + 0 != x; p++);
        text = sprintf("%." p "g", x)
        if (float && text !~ /[.e]/) text = text ".0"
        printf "%s", text }'
}
