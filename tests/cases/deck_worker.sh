#!/bin/sh
# Stands in for a worker that reports a load whenever a job names another deck,
# and fails every load of a deck whose file name starts with "bad".
index=0
if [ "$1" = worker ] && [ "$2" = --index ]; then
    index=$3
fi
deck=
while IFS= read -r job; do
    # Read the id and the deck, and leave on a line that lacks either
    id=${job#*\"id\":}
    id=${id%%,*}
    next=${job#*\"deck\":\"}
    next=${next%%\"*}
    case $id in
        ''|*[!0-9]*)
            echo "deck_worker: no job id in $job" >&2
            exit 1
            ;;
    esac
    if [ "$next" = "$job" ] || [ -z "$next" ]; then
        echo "deck_worker: no deck in $job" >&2
        exit 1
    fi

    # Fail every load of a deck named bad*, as a worker that ngspice leaves on
    # a failed load does, forgetting it when it starts afresh
    case ${next##*/} in
        bad*)
            deck=
            sleep 0.05
            printf '{"id":%s,"values":[],"failure":"error","message":"load: the deck stopped ngspice","points":0,"analysis_seconds":0.0,"loaded":true,"load_failed":true,"plots_after":1,"worker":%s}\n' "$id" "$index"
            continue
            ;;
    esac

    # Take 20 transients' time for a load
    loaded=false
    if [ "$next" != "$deck" ]; then
        loaded=true
        deck=$next
        sleep 0.1
    fi
    sleep 0.005
    printf '{"id":%s,"values":[1e-10,1e-10],"failure":null,"message":null,"points":10,"analysis_seconds":0.005,"loaded":%s,"plots_after":1,"worker":%s}\n' "$id" "$loaded" "$index"
done
