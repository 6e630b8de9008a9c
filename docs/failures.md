# Design failures

Each failure met on the way, with its cause and fix and the run that showed it. Runs named
`signoff sim ... --corner tt` are one bench at one corner; scratch runs name their deck.

