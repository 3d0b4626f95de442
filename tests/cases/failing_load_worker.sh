#!/bin/sh
# Stands in for a worker whose loads of any deck named bad fail, as one that
# ngspice leaves on a failed load and that forgets it when it starts afresh.
index=0
if [ "$1" = worker ] && [ "$2" = --index ]; then
    index=$3
fi
deck=
while IFS= read -r job; do
    # Read the id and the deck
    id=${job#*\"id\":}
    id=${id%%,*}
    next=${job#*\"deck\":\"}
    next=${next%%\"*}

    # Fail every load of a bad deck, and load any other deck once
    case $next in
        *bad*)
            deck=
            sleep 0.05
            printf '{"id":%s,"values":[],"failure":"error","message":"load: the deck stopped ngspice","points":0,"analysis_seconds":0.0,"loaded":true,"load_failed":true,"plots_after":1,"worker":%s}\n' "$id" "$index"
            continue
            ;;
    esac
    loaded=false
    if [ "$next" != "$deck" ]; then
        loaded=true
        deck=$next
        sleep 0.05
    fi
    sleep 0.005
    printf '{"id":%s,"values":[1e-10,1e-10],"failure":null,"message":null,"points":10,"analysis_seconds":0.005,"loaded":%s,"plots_after":1,"worker":%s}\n' "$id" "$loaded" "$index"
done
