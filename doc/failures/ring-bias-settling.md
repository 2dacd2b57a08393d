# Slow settling of vbn

With a 1:1 diode the vbn node settled over about 5 ns after ring_en, because the diode's transconductance at under 2 uA drives the gates of both tail banks. The ring frequency was still drifting at the end of the measurement window. The vbn branch now runs at four times the reference current into a diode of eight units, and the bench measures after 3 ns and rejects a period that drifts by more than 0.5% across its window.
