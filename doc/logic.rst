Logic
=====

Datapath
--------

Every lane moves one 16-bit word per ``clk`` cycle (125 MHz). Bit 0 of a word is the first bit in time, both on the wire and in the PRBS7 and scrambler sequences. The transmit path runs in ``clk`` and ``clk_tx``, and the receive path crosses from the lane's own ``word_clk`` into ``clk`` in its FIFO. Each clock domain leaves reset through a synchroniser of its own (see Reset), and control registers and status take that reset. Data registers take none, because every step loads them before it uses them: each lane's lock flag of its last count and its window search, the training engine's pipeline and the skew arrivals.

.. list-table::
   :header-rows: 1

   * - Module
     - Clock
     - Latency
     - Function
   * - ``sicfwd_prbs7_gen``
     - clk
     - 1 clk
     - PRBS7, x^7 + x^6 + 1, 16 bits a cycle while ``enable_i`` is high
   * - ``sicfwd_scrambler``
     - clk
     - 1 clk
     - additive x^23 + x^18 + 1, the same module at both ends, with the keystream of its current state on ``keystream_o``
   * - ``sicfwd_tx_gearbox``
     - clk to clk_tx
     - 1 clk_tx to bits [7:0]
     - 16 to 8 bits, bits [7:0] first
   * - ``sicfwd_rx_fifo``
     - word_clk to clk
     - 2 clk plus the read delay, after ``raw_o``
     - 8 to 16 bits, asynchronous FIFO, bit rotation, read delay
   * - ``sicfwd_word_align``
     - clk
     - found on the eighth matching word
     - bit-slip search for the marker on the rotated word
   * - ``sicfwd_prbs7_check``
     - clk
     - 2 clk to ``errors_o``, 1 clk to ``pending_o``
     - self-synchronising PRBS7 checker, saturating error count, or the ones of the even and odd bits
   * - ``sicfwd_sb_tx``, ``sicfwd_sb_rx``
     - clk
     - one frame
     - sideband frames at clk/8
   * - ``sicfwd_sync``, ``sicfwd_counter_sat``
     - any
     - 2 edges, 1 clk
     - two-flop synchroniser, counter of ``increment_i`` plus ``add_i`` that stops at all ones

Reset
~~~~~

``rst_ni`` is asynchronous. It clears a two-flop synchroniser on ``clk`` and another on ``clk_tx`` in ``sicfwd_top`` (``sicfwd_sync`` with its input tied high) and reaches no other register. Every other register with a reset takes the synchronised reset of its own clock, so the reset is asserted as soon as ``rst_ni`` falls and released on an edge of that clock.

.. list-table::
   :header-rows: 1

   * - Domain
     - Synchroniser
     - Released
     - Registers
   * - ``clk``
     - ``u_clk_reset`` in ``sicfwd_top``
     - second ``clk`` edge after ``rst_ni`` rises
     - register block, sideband, sequencer, responder, shared generator and scramblers, the ``clk`` registers of every lane, FIFO read sides
   * - ``clk_tx``
     - ``u_clk_tx_reset`` in ``sicfwd_top``
     - second ``clk_tx`` edge after ``rst_ni`` rises
     - the gearbox's toggle sample
   * - ``word_clk`` of each lane
     - ``u_write_reset`` in ``sicfwd_rx_fifo``
     - second ``word_clk`` edge after the ``clk`` reset is released
     - FIFO write side (byte phase, write pointer and the read pointer's synchroniser)

The FIFO's write-side synchroniser takes the ``clk``-domain reset rather than ``rst_ni``, because the receive lane passes a single reset to its FIFO.

Data registers have no reset. These are the FIFO's byte register and word memory, its delayed and output words, and the gearbox's word and byte registers. Each is written before it is read, or copies a register with a reset on every edge. ``clk`` and ``clk_tx`` must therefore run for at least two ``clk`` cycles while ``rst_ni`` is low, so that the transmit bytes and the received words are known from the release. The FIFO's previous and rotated words keep their reset, because they load only with a valid word and the first rotated word takes bits of the previous one.

Transmit
~~~~~~~~

The PRBS7 generator computes each bit from the two bits sent six and seven places before it, b[n] = b[n-6] xor b[n-7]. It leaves reset with seven ones behind it, so its first word is 0x3040 (bits 0000001000001100 in time order). The state and the output hold while ``enable_i`` is low.

The scrambler XORs each word with a keystream k[n] = k[n-18] xor k[n-23]. Asserting ``seed_i`` loads the fixed seed (parameter ``Seed``, 0x5A5A5A, bit 22 the oldest keystream bit), and the first word after the seed is scrambled with 0x4444. The state advances by 16 bits only in cycles where ``advance_i`` is high. In every other cycle, including the seed cycle, the word passes unchanged, so you can send the marker and PRBS7 through the same path. Both ends must seed on the same word and advance on the same words.

Every lane of one die runs the same patterns on the same controls, so ``sicfwd_top`` holds one PRBS7 generator and one scrambler for all transmit lanes, and one scrambler for all receive lanes. The transmit scrambler gets a zero data word, so its registered output is the keystream in cycles that advance and zero in every other cycle. The top selects the pattern word for all transmit lanes, and each lane only chooses between that word and its user word XORed with the keystream, which gives exactly the words that a scrambler per lane gave. A lane has no register ahead of its gearbox, so the top runs the shared patterns two cycles behind the far-end control: it registers the pattern twice and delays the generator's enable and the scrambler's seed and advance by one cycle. ``tx_ready_o`` is the select of the user word in those delayed controls, so the word on ``tx_data_i`` is taken on the ``clk`` edge that ends a cycle with ``tx_ready_o`` high, and its bits [7:0] leave on the next ``clk_tx`` edge.

The gearbox registers the word on ``clk`` and sends bits [7:0] on the first ``clk_tx`` edge after that ``clk`` edge and bits [15:8] on the next. It finds the first of the two edges from a toggle flop in the ``clk`` domain, so it needs no reset alignment between the clocks. It relies on every ``clk`` rising edge falling on a ``clk_tx`` rising edge. Its toggle sample takes the ``clk_tx`` reset, and its word and byte registers copy the transmit lane's idle word while the reset is held.

Receive
~~~~~~~

The FIFO pairs the bytes of the deserializer in the ``word_clk`` domain, the earlier byte in bits [7:0]. Pairing starts at the reset release, so the pairs are aligned with nothing in particular, and the rotation takes care of that together with the bit position. It takes each byte on the rising edge of ``word_clk``, which the deserializer puts in the middle of the byte: ``rx_word_i`` changes 2.15 to 2.48 ns after ``word_clk`` rises at the deserializer's pins (the lane bench's rows ``word_hold`` and ``word_setup`` at tt, ss and ff, and the deserializer bench at six more corners), and the constraints budget it against each ``word_clk`` pin from 2.15 to 2.49 ns.

.. list-table::
   :header-rows: 1

   * - Property
     - Value
   * - Depth
     - 8 words of 16 bits
   * - Pointers
     - 4-bit Gray code, two-flop synchroniser in each direction
   * - Resets
     - ``rst_ni`` asserts both sides at once and must be released on a ``clk`` edge (the ``clk``-domain reset). The read side takes it as it is, and the write side releases two ``word_clk`` edges later through its own synchroniser. Memory and data words have no reset.
   * - Start of reading
     - when the read side sees 2 words, then one word a cycle until it sees the FIFO empty
   * - Full
     - a word that finds the FIFO full is dropped. The full flag is registered in the cycle before each write, from a read pointer one ``word_clk`` cycle older, so it can only come early.

Every synchroniser (``sicfwd_sync``) carries a keep attribute, so synthesis cannot merge two synchronisers with equal inputs into one register.

With equal average rates the read side sees 2 words and the write side, whose view of the read pointer is older, 4 to 5 (measured once on the FIFO testbench with 300 ps of jitter, outside the unit tests). This leaves about 2 words (16 ns) of phase movement each way. A faster ``clk`` empties the FIFO now and then, which shows as a cycle with ``valid_o`` low and never as a repeated word. A faster ``word_clk`` fills it after about 3 words of drift (a test with ``word_clk`` 1% fast), and words are then lost without a flag. The FIFO therefore relies on both dies running from one reference clock.

The read side shows each word on ``raw_o``, with ``raw_valid_o``, in the cycle after it reads it. ``raw_o`` comes straight from the memory entry just read, through a register that holds its address. The entry is free from that cycle on, but the write side learns of it only through the read pointer's synchroniser and its registered full flag, at least three ``word_clk`` edges (12 ns) after the read, so the entry holds until the ``clk`` edge that takes the word. ``raw_o`` is unknown until the first word has been read and can change in a cycle with ``raw_valid_o`` low, so take it only with ``raw_valid_o``. The rotated word is taken from the last two raw words, with bit 0 of the earlier word first: ``word_o[i]`` is bit ``rotation_i + i`` of ``{later, earlier}``. It appears on ``word_o`` 2 cycles after the later word shows on ``raw_o``, plus ``read_delay_i`` cycles (0 to 4, and 5 to 7 act as 4). ``valid_o`` follows the same delay. You can change ``rotation_i`` and ``read_delay_i`` at any time, and the words already inside the delay keep the settings they were taken with. ``next_word_o`` and ``next_valid_o`` show what ``word_o`` and ``valid_o`` take on the next edge.

``sicfwd_word_align`` compares the FIFO's rotated word with ``marker_i`` and drives the FIFO's ``rotation_i`` through ``rotation_o``. On a mismatch it slips the rotation by one bit and skips the words of the next 6 cycles (parameter ``SlipWait``). A word taken with the new rotation reaches ``word_o`` only 2 cycles plus the read delay later, and the read delay can be up to 4 words. When one rotation has shown the marker in 8 words running, ``found_o`` rises on the clock edge that takes the eighth word and the rotation holds. The result holds until ``enable_i`` falls, which also restarts the search from the rotation held, and ``clear_i`` sets the rotation to zero. Cycles with ``valid_i`` low (tied high by default) neither break nor extend a run. The marker 0x00FF has 16 distinct rotations, so a repeated marker matches at exactly one rotation, and a stream of markers is found after at most 15 slips, on the 113th word (15 x 7 + 8).

PRBS7 checker
~~~~~~~~~~~~~

The checker predicts every received bit from the seven before it, so it needs no seed and no alignment with the generator. It locks on the first word without a mismatch once it holds a full history. While locked it registers the word's mismatches on ``pending_o`` and adds them to ``errors_o`` one cycle later, and ``errors_o`` saturates at 65535. A count of the words up to a given cycle is therefore ``errors_o`` plus ``pending_o``, and the receive lane looks at both when it decides whether a count was clean. ``clear_i`` empties both. Note that one wrong bit gives three mismatches (its own and the two bits that it predicts). A history of seven zeros counts as a mismatch, because PRBS7 never holds seven equal zeros, and this keeps a lane stuck at zero from reporting a clean count.

Cycles with ``valid_i`` low (tied high by default) are skipped, so you can connect the FIFO's ``valid_o`` to it. ``clear_i`` zeroes the count and keeps the lock. ``enable_i`` low drops the lock and the history, and holds the count. A checker that never locks counts nothing, so always read ``locked_o`` together with ``errors_o``.

The receive lane also counts each slicer's ones in trim through its checker, and holds the count while the training engine reads it. With parameter ``Training`` set, a cycle with ``ones_i`` high takes the ones of the word's even bits and of its odd bits into the pending stage in place of its mismatches, and the count adds them one cycle later to bits [6:0] and [13:7]. Each field stays below 128 over up to 15 words, so no carry crosses between them and the count never saturates. While ``hold_i`` is high the count and the pending stage keep their values, and ``clear_i`` still empties them. Without ``Training`` the checker ignores ``ones_i`` and ``hold_i``.

Sideband
~~~~~~~~

A frame has a start bit (0), eight data bits LSB first and a stop bit (1), each held for 8 ``clk`` cycles, so a frame takes 80 cycles (640 ns). The line idles high. ``sicfwd_sb_tx`` accepts a byte when ``valid_i`` and ``ready_o`` are both high on a clock edge. ``ready_o`` is also high in the last cycle of a stop bit, so frames offered back to back leave every 80 cycles.

``sicfwd_sb_rx`` passes ``sb_i`` through a two-flop synchroniser, starts a frame on a falling edge of the synchronised line, and checks the start bit on its fourth sample. It then samples every bit 8 cycles after the one before. A good frame gives a one-cycle pulse on ``valid_o`` with the byte on ``data_o``. A low stop bit gives a one-cycle pulse on ``frame_error_o`` and no byte, and the receiver then waits for the line to go high before it looks for a new start. A low pulse shorter than half a bit starts no frame.

Unit tests
~~~~~~~~~~

Each module has a cocotb test on Icarus in ``tests/logic/``, run by pytest through cocotb's Python runner, with its build in ``build/logic_leaf/cocotb/``. Every test uses fixed seeds and counts clock cycles. Run them with ``.venv/bin/python -m pytest tests/logic``.

.. list-table::
   :header-rows: 1

   * - Test
     - Known answer
   * - ``test_prbs7.py``
     - the first 16 bits worked by hand, 257 words against the recurrence, period 127, three mismatches per flipped bit, no lock on x^7 + x + 1, on reversed words or on a stuck lane, saturation, cycles with ``valid_i`` low skipped
   * - ``test_scrambler.py``
     - the first keystream word worked from the recurrence, 300 keystream words, descrambling of its own output with held cycles
   * - ``test_tx_gearbox.py``
     - byte order and phase over 103 words, one ``clk_tx`` cycle of latency
   * - ``test_rx_fifo.py``
     - no lost or repeated word over six random phases with 300 ps of jitter and five pairs of unrelated periods, first loss after 2 to 4 words of drift with ``word_clk`` 1% fast, rotation and read delay against the raw words
   * - ``test_rx_align.py``
     - FIFO and search together: after the marker, the start word and 200 numbered words in order, at random bit offsets and phases
   * - ``test_word_align.py``
     - all 16 offsets for 0x00FF and 0xFF00 through a model of the FIFO's rotation latency at read delays 0 and 4, runs of seven marker words never found, a run of eight found on the edge that takes its eighth word, cycles with ``valid_i`` low skipped
   * - ``test_sb_tx.py``, ``test_sb_rx.py``
     - exact frame timing, back-to-back spacing, bit periods 4% long and short, a wrong stop bit flagged, a glitch ignored
   * - ``test_yosys.py``
     - Yosys with read_slang reads every file in ``rtl/``, elaborates ``sicfwd_top`` with no loop or undriven net after ``proc; opt``, and synthesises each leaf module without a latch

Control and training
--------------------

The same logic runs on both dies. Each die is the near end of the direction it receives and the far end of the direction it sends. The near end leads every training step of its own receive lanes: it sends REQ(step) on the sideband, the far end switches its transmit pattern and answers ACK(step), and the near end waits for the ACK and then the settle time before it counts anything. The far end holds the pattern until DONE(step) or until its own hold time-out runs out, and then sends the idle pattern (1010, word ``0x5555``).

.. list-table::
   :header-rows: 1

   * - Module
     - Function
   * - ``sicfwd_top``
     - 16 transmit and 16 receive lanes (parameter ``NumLanes``), register block, sideband, sequencer and far-end control
   * - ``sicfwd_sideband``
     - frames on ``sb_o`` and ``sb_i``, three-way HELLO, REQ, ACK and DONE messages
   * - ``sicfwd_sequencer``
     - near-end training steps with their time-outs, skew measurement, track bursts, status
   * - ``sicfwd_train_engine``
     - trim search, deskew sweep, confirmation and track probes of every receive lane, one lane a cycle
   * - ``sicfwd_responder``
     - far-end patterns, acknowledges, stop word, scrambler start
   * - ``sicfwd_rx_lane``
     - FIFO, bit-slip search, PRBS7 checker, trim counters and descrambler of one lane, with its codes, window and status
   * - ``sicfwd_tx_lane``
     - choice of the user or pattern word, and the gearbox of one lane
   * - ``sicfwd_regs``
     - APB register block, described in the datasheet's register table
   * - ``sicfwd_pkg``
     - steps, messages, patterns, status codes and the register map

Register access
~~~~~~~~~~~~~~~

``sicfwd_regs`` is an APB slave with ``pready_o`` always high, so every transfer takes one setup and one access cycle. A read takes the register's value on the ``clk`` edge that ends the setup phase (``psel_i`` high, ``penable_i`` and ``pwrite_i`` low), and ``prdata_o`` comes straight from that register during the access phase. The read mux therefore ends at a register, and ``prdata_o`` is driven from a register like every other output. A status value is one cycle older than the end of its transfer, and the lane status two cycles, because ``sicfwd_top`` keeps a copy of every lane's status ahead of the read mux, which the sequencer's lane checks share. ``prdata_o`` holds the last value read between transfers. A write takes effect on the edge that ends the access phase.

The register block leaves reset on the second ``clk`` edge after ``rst_ni`` rises. A read whose setup phase ends on that edge or earlier returns zero, and a write whose access phase ends on it is lost.

Sideband messages
~~~~~~~~~~~~~~~~~

A message is one frame. Bits 7:5 carry the type and bits 4:0 the step (or, in a HELLO, the heard-you bit in bit 0).

.. list-table::
   :header-rows: 1

   * - Type
     - Code
     - Meaning
   * - HELLO
     - 1
     - link-up; bit 0 is set once this die has heard a HELLO
   * - REQ
     - 2
     - near end asks the far end for the step's pattern
   * - ACK
     - 3
     - far end has switched to the step's pattern
   * - DONE
     - 4
     - near end has finished with the pattern

The steps are acquire (1), trim (2), deskew (3), marker (4), skew (5), start with user data (6), start with PRBS7 (7) and track (8).

Link-up
~~~~~~~

After reset a die sends HELLO with the heard-you bit clear, one frame followed by one frame time of idle line, so that a die that wakes inside a frame finds the next start bit. Once it has received any HELLO it sets the bit. A die is linked when it has both received a HELLO with the bit set and sent one. After link-up, a HELLO with the bit clear means the other die was reset, and the die drops back to link-up with the bit already set. A stale HELLO with the bit set is ignored, so the two dies cannot push each other back and forth. If no partner answers within the link-up time-out, the status register shows no partner, and the die keeps sending HELLO.

Training steps
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Step
     - Far end sends
     - Near end
     - Fails as
   * - acquire
     - 1010
     - ``dcoc_fast`` and ``cal_en`` high for 64 words, then ``cal_en`` alone
     - no ACK
   * - trim
     - 1010
     - ``cal_en`` still high, successive approximation of both slicers' codes from the ones in 64 decisions
     - offset out of range
   * - deskew
     - PRBS7
     - every code over 256 words, window kept, kept code confirmed over 4096 words
     - no eye
   * - marker
     - ``0x00FF``
     - rotation that shows the marker in 8 words running
     - no marker
   * - skew
     - ``0xFF00`` every 16th word, else ``0x00FF``
     - arrival of ``0xFF00`` in each lane, FIFO read delays, check that every lane shows it in one cycle
     - skew (more than 4 words)
   * - start
     - ``0xFF00`` once, then scrambled data or PRBS7
     - descrambler seeded on ``0xFF00``, ``rx_valid`` from the next word
     - time-out
   * - track
     - stop word ``0x00FF`` for four words, then PRBS7
     - ``rx_valid`` ends on the stop word, errors over 1024 words at two probe codes, then marker, skew and start again
     - time-out

``cal_en`` rises with ``dcoc_fast`` and stays high until the trim step ends. The offset loop then runs in its calibration gear from the end of fast mode through the trim step's sideband exchange, and it settles at its own balance, the level at which it holds the data in mission, before the first count. The slicers compare the loop's filtered mean all that time, and no decision is counted before the trim.

The trim search works on the level u = s + 32 of the signed trim s, from the top bit down. A trial bit is kept while the slicer still decides one in more than 32 of 64 decisions, so the code ends on the last level at which the output is mostly one, within one step of the offset. The final code is counted once more, and a code at either end of the range with the output stuck at one value fails the lane as offset out of range. With ``cal_en`` high the even slicer's decisions are the even bits of the unrotated word and the odd slicer's the odd bits. A higher level raises the received bit's threshold. The TIA inverts, so that is a lower threshold at the slicer, and a level u of 32 or more goes out with the sign bit clear and a magnitude of u - 32.

The deskew sweep counts PRBS7 errors at each of the 128 codes, over 256 words after the settle time. A count with the checker unlocked counts as errors. An error-free run of codes is a window only if codes with errors lie on both sides of it and it holds at least 4 codes. The widest window is found, and among the windows within one code of it the one with the least delay is kept, because the clock path's supply and temperature sensitivity grows with its delay. Its centre becomes the code, and its width is reported. An even window has two middle codes. The upper one is taken when the code just below the window counted errors of a greater bit length than the code just above it, so the code moves away from the steeper edge, and the lower one otherwise. The track probes stay two codes inside each edge of the window either way. The distance between the centres of the last two windows seen is kept as the lane's period, one UI in codes. The kept code is then counted once more over 4096 words, and any error fails the lane as no eye. The confirmation is needed because a lane at an error rate of 1e-4 passes 256 words at a code with probability 0.66, so a flat-topped eye closed by noise leaves runs of 4 clean codes by chance, while it passes 4096 words with probability 0.0014.

Every code write is followed by the settle time (register ``SETTLE``, default 8 words) before counting starts. The settle count rises from zero and ends when it equals ``SETTLE``. A value written below a count already running ends that settle time two cycles after the write. The settle time must cover the analog latency from the slicers to the FIFO output plus the FIFO's own latency of about 5 words.

Training engine
~~~~~~~~~~~~~~~

Every lane counts for itself, and one engine (``sicfwd_train_engine``) makes the decisions for all of them. The lanes count at the same time over the same words: the ones of each slicer in trim, and the PRBS7 errors in the sweep, the confirmation and the probes. Both go through the lane's PRBS7 checker and its count (see PRBS7 checker), so ``LANE_ERRORS`` shows the ones of the last trim count until the deskew step clears it, and a write of the clear bit of ``CONTROL`` leaves a trim count alone. In the sweep every lane is at the same code, and in trim every lane tries the same bit, so the step state, the settle count, the word count, the trial bit, the sweep code and the probe phase exist once. Each lane holds only its own codes (trim levels, deskew code, probe code), its window, its moves and hops, its rotation and its status. The probe code and the result of the low probe share their bits with the start of the open run and the lateness of the first window, because the sweep and the track step each set them up before use. The length of the open run is not held, as every lane sweeps the same code and the length is that code less the run's start. Nor is the length of the widest window: the kept window is the widest or one code narrower, so the lane keeps one bit that tells which beside its width.

From the cycle after the last word of an error count until the engine has read it, every lane holds its checker's count and pending mismatches, and it notes whether the checker was locked in that first cycle. The engine takes the bit length of the count's errors as it reads the lane, which is zero only for a count without errors, so a count covers exactly the words of its window. The engine then makes a pass over the lanes. It reads one lane a cycle, prepares and decides it in the next two cycles and writes it back in the cycle after, so a pass takes ``NumLanes`` + 3 cycles (19 on a die of 16 lanes). The next settle time starts only after the pass, so every lane's new trim or code is out before its settle time begins. The engine writes back only lanes that are still busy, so a lane that has failed keeps its result.

.. list-table::
   :header-rows: 1

   * - Step
     - Passes
   * - trim
     - one to set both levels to the first trial, then one after each of the 7 counts
   * - deskew
     - one to clear the window, one after each of the 128 sweep counts, one to take the centre of the kept window, one after the confirmation
   * - track
     - one to set the low probe codes, one after each of the 2 probe counts, one to decide and make a hop from the stepped code
   * - marker, skew
     - none, because each lane finishes on its own

None of the passes moves a count window. At the end of a step the engine tells the sequencer that it is done two cycles after its last write, when the lanes' status has passed the sequencer's own register. In the marker and skew steps it waits until no enabled lane is busy.

The sequencer's operation, start and abort reach the lanes and the engine from registers. So does every setting that reaches the lanes (lane enables, gains, ``SETTLE``, the last word of a sweep and of a probe count, and the clear of the error counts), which passes a register in ``sicfwd_top`` first, so a write takes effect one cycle later.

Alignment and mission
~~~~~~~~~~~~~~~~~~~~~

The word search slips the FIFO's rotation until the rotated word shows the marker, starting from the rotation that the lane holds. The trim step clears the rotation, because it counts the slicers' decisions on the unrotated word. Skew is measured with every read delay at zero: each lane reports the first ``0xFF00`` it sees, and the sequencer notes the word count (mod 16) of each report and marks it in a 16-bit map of arrival phases. The reference is the marked phase that has every arrival within the 4 words before it, counted around the 16 phases, which is the phase of the latest arrival. Each lane's read delay is the reference minus its own arrival (mod 16), and the step fails as skew when no phase qualifies. The delays are set from registers that hold the reference, four cycles after the cycle in which the last lane reports, and take effect in the cycle after. After the settle time and 16 words, every lane must show the next ``0xFF00`` in the same cycle. The sequencer judges this from registers, one cycle after the words.

For the start, the far end sends ``0xFF00`` on every lane in one word and seeds its scrambler, which scrambles the user word taken on the next cycle. The near end seeds its descrambler on the first cycle in which every lane shows ``0xFF00``. Each receive lane XORs its word with the receive scrambler's ``keystream_o``, the keystream of its current state, and ``rx_valid`` is high in exactly the cycles in which the descrambler advances, so a word is delivered in the cycle in which the lanes show it. The sequencer registers ``rx_valid`` one cycle ahead, from its next state and from each lane's compare of the word that its FIFO shows next. Every word taken by the far end while ``tx_ready`` was high is then delivered once, in order. In PRBS7 mode the far end sends PRBS7 instead, and the near end's checkers count errors into the ``LANE_ERRORS`` registers.

Tracking
~~~~~~~~

Every ``TRACK_INTERVAL`` clk cycles in mission (default 1,250,000, 10 ms) the near end sends REQ(track). The far end drops ``tx_ready`` and sends the stop word on every lane for four words, then PRBS7. The near end ends ``rx_valid`` and stops its descrambler on the first word in which every enabled lane shows the stop word, so no user word is lost or delivered as noise. After the ACK and the settle time each lane counts errors over 1024 words at the code two steps inside the low edge of its trained window, then at the code two steps inside the high edge. Errors at the low probe only mean the eye has moved to later codes and ask for a step up. Errors at the high probe only ask for a step down. The code moves one step only when two bursts running ask for the same direction. When the code comes within half the trained width of either end of the line, it hops one period (one UI) towards the middle, and the alignment that follows absorbs the bit shift. A lane at an end with no period known reports end of range and keeps its code. Marker, skew and start then run again, and both scramblers restart from their seed.

With the default counts a burst takes about 3,000 clk cycles (24 us), counted from its frames, settle times and probes, which is under 0.3% of the time at the default interval.

Failures and status
~~~~~~~~~~~~~~~~~~~

Every waiting state is bounded by a time-out register. A time-out is taken one cycle after the state's timer reaches the register's value, which keeps the 32-bit compare out of the next-state logic. A lane that fails its step stops the sequencer in the failed state, which shows the step, the reason and the failing lanes in ``STATUS``, and each lane's own result is in ``LANE_STATUS_LOW`` and ``LANE_STATUS_HIGH``. Writing the retrain bit of ``CONTROL`` restarts training at acquire. A link drop (a reset of the other die) also restarts it once the link is up again.

.. list-table::
   :header-rows: 1

   * - Lane status
     - Code
     - Meaning
   * - idle
     - 0
     - not trained since reset
   * - busy
     - 1
     - a step is running
   * - ready
     - 2
     - the last step passed
   * - offset out of range
     - 3
     - a trim code at full scale with the slicer output stuck
   * - no eye
     - 4
     - no window with errors on both sides and at least 4 codes, or the kept code failed its confirmation
   * - no marker
     - 5
     - the word search timed out
   * - time-out
     - 6
     - the step's time-out ran out while the lane was busy
   * - end of range
     - 7
     - tracking reached an end of the delay line with no period to hop by

Logic bench
~~~~~~~~~~~

``benches/logic/`` holds a cocotb testbench on Icarus with two ``sicfwd_top`` instances, one for each die, joined by their sidebands and by the link model. The channel module (``logic_channel.sv``, testbench only) records the far die's transmitted words and decides every bit of the near die's deserializer. For each decision it takes the sampling instant from the deskew code through the link file's ``clock_delay_s``, plus the case's drift and lane skew, and the odd slicer's ``odd_offset_s``. It picks the bit whose main cursor is nearest and flips it with the error probability that ``link_tables.py`` computed from the pulses, both aggressors and the noise. A bit of even index leaves on the transmit clock's rising edge and an odd one on its falling edge, and each edge has its own table, built with the pulse of each bit's own launch edge (``pulse_v`` and ``odd_pulse_v``). The tables are in 1 ps bins of phase and 4 mV bins of residual offset, averaged over 2048 random patterns and over 4.24 ps rms of random jitter (3 ps on data and 3 ps on clock). With ``cal_en`` high it decides one with the probability that the offset and signed trim give against the noise. Each word reaches the die after the lane's analog latency, on a word clock that follows the deskewed clock, with a random divider phase. The random source is seeded per channel, and cocotb runs with seed 1.

The channel decides a word at a time. The four decisions of each slicer in a word share a phase bin and thresholds, which are looked up again only when the deskew code, the drift or a trim moves. Every decision takes one draw of ``$random``, in decision order. Where all thresholds of a word are zero no draw can flip a bit, so the channel steps the seed by eight draws at once instead of drawing. The bits are therefore the same as with one draw per decision, and ``tests/logic/test_logic_channel.py`` checks this against a copy of the channel that decides each bit on its own (parameter ``PerDecision``).

Run the bench with ``make logic`` or ``.venv/bin/python -m sicfwd.logic_bench --jobs 3`` (``--case NAME`` for one case, ``--jobs N`` for N cases at once, each in its own process). It prints each case's checks and its simulator CPU seconds, ``failures = N`` over all cases and the reset test's register reads, and the reset test's ``unknown_outputs = N``. Each case runs on the narrowest die of 2, 4 or 16 lanes (``NumLanes``) that carries its lanes, because a die's unused lanes still transmit and cost simulation time. Cases wait for a sequencer state by reading ``STATUS`` each time the state changes, not by polling. After each release of a die's reset a case waits two ``clk`` edges before its first register access (see Register access). The link parameters are the model's ``tests/cases/link_CORNER_long.json`` where it exists, else the synthetic stand-in ``tests/cases/link_synthetic_CORNER.json`` written by ``tests/cases/make_link_synthetic.py``.

In sign-off the whole bench is judged by the row ``logic_bench``, and the case ``noisy_edge`` runs a second time on its own as the bench ``logic_centre`` with a row of its own. The planted fault ``tests/faults/search.patch``, which keeps the first passing code of the window instead of its centre, names that row, so its faults check takes one short case (about 20 CPU s) instead of the whole bench. The fault fails all 3 checks of ``noisy_edge``.

The training entry for the lane benches, ``python -m sicfwd.train LINK.json --route long``, runs one lane into one die on a one-lane build and prints the gain, both trim codes, the deskew code, the window width and the error count at every code.

.. image:: plots/training_trace.png

The trace above was drawn by ``python -m sicfwd.train tests/cases/link_tt_long.json --route long --plot doc/plots/training_trace.png``, on the model's link parameters for the long route at tt with the extracted TIA, from the model bench of a clean-clone CI run. It kept code 46, the centre of the first of two whole windows of 35 codes (29 to 63 and 72 to 106), because among windows within one code of the widest the one with the least delay is kept.

Bench cases
~~~~~~~~~~~

Every case checks its own outcome, and a failed check stays in the count. The figures below come from one run of the whole bench, ``.venv/bin/python -m sicfwd.logic_bench --jobs 3``, on the model's link files made before the turnaround deskew line, with cocotb seed 1. A second run of the whole bench on the link files of the turnaround line, which the repository holds now, gave the same 376 checks with none failed and no unknown output (``normal_tt`` 341 CPU s). CPU s is each case's simulator time (the compile and Icarus). That run took 716 CPU s in all, counting the Python that writes the link tables and runs cocotb, and 5.4 minutes on three cores. The previous testbench took 1681 CPU s for the same cases with ``--jobs 2``, 637 of them for ``normal_tt``. Both runs shared the machine with other jobs, which moved the CPU time of a case by up to 40 % between runs that simulated nearly the same time (``settle_latency`` 33 to 47 s). Much of the remaining time goes to the RTL's PRBS7 generator, PRBS7 checker and scrambler, whose 16-step loops Icarus runs bit by bit on every lane and cycle. A run of the bench on a copy of the RTL with those three written as vector expressions gave the same checks in 578 CPU s, with the four-lane cases about 45 % faster and ``normal_tt`` 310 s against 385 s when both ran side by side. The logic now holds one PRBS7 generator and one scrambler for each direction of a die, so of the three only the checker still runs in every lane. A run of the whole bench on the RTL with the registered checker, sweep, track, settle and time-out paths (``signoff sim signoff/sicfwd.toml logic --corner tt``, ``--jobs 4``) gave the same 376 checks with none failed and no unknown output, in 5.9 minutes and 831 CPU s (``normal_tt`` 352 CPU s). A run on the RTL with the reset synchronisers and the registered APB read data (``--jobs 2``) also gave 376 checks with none failed and no unknown output, in 6.5 minutes, with 694 CPU s over the cases (``normal_tt`` 319 CPU s). A run of the whole bench on the RTL with the shared training engine (``.venv/bin/python -m sicfwd.logic_bench --jobs 4``) gave the same 376 checks with none failed and no unknown output, in 7.1 minutes and 1014 CPU s (``normal_tt`` 423 CPU s). The RTL before the engine took 7.3 minutes and 1000 CPU s (``normal_tt`` 435 CPU s) in a run just after it on the same busy machine, so the engine leaves the simulation time within the spread of a shared machine. The RTL that holds the engine, the reset synchronisers and the registered APB read data together gave the same 376 checks with none failed, no unknown output and no wrong register read, in 4.7 minutes and 816 CPU s with ``--jobs 4`` (741 CPU s over the cases, ``normal_tt`` 276 CPU s). The RTL with the shared transmit patterns, the raw word read from the FIFO's memory and the lane counts held for the engine gave the same 376 checks with none failed, no unknown output and no wrong register read, in 4.8 minutes and 750 CPU s with ``--jobs 4`` (678 CPU s over the cases, ``normal_tt`` 269 CPU s). Every trim, deskew code, width and status in the cases' checks was the same as on the RTL before it, and ``normal_tt``, ``normal_ss``, ``normal_ff`` and ``drift_track`` counted one more numbered word by their end, because ``rx_data_o`` and ``rx_valid_o`` now come one cycle earlier.

.. list-table::
   :header-rows: 1

   * - Case
     - What it checks
     - Lanes into A / B
     - Checks
     - Failed
     - CPU s
   * - ``normal_tt``
     - training at tt with random divider phases and up to two words of skew, trims within 1.5 steps, code at a window centre, width, 125 idle words then numbered words both ways
     - 16 / 16
     - 168
     - 0
     - 315
   * - ``normal_ss``
     - the same at ss
     - 4 / 4
     - 48
     - 0
     - 57
   * - ``normal_ff``
     - the same at ff
     - 4 / 4
     - 48
     - 0
     - 57
   * - ``offset_range``
     - +150 mV on both slicers of one lane and -150 mV on one slicer of another fail as offset out of range
     - 2 / 1
     - 7
     - 0
     - 1
   * - ``ber_1e4``
     - a lane whose best error rate is 1e-4 fails as no eye, its neighbour trains
     - 2 / 1
     - 9
     - 0
     - 26
   * - ``no_partner``
     - no partner reported, link-up once the partner leaves reset
     - 1 / 1
     - 2
     - 0
     - 3
   * - ``staggered_reset``
     - resets 0 to 80 cycles apart plus a fraction of a cycle, either die first, link up within 2000 cycles and no drop in the 2000 cycles after
     - 1 / 1
     - 22
     - 0
     - 13
   * - ``reset_in_step``
     - a reset in acquire, trim, deskew, marker, skew, start, mission and track, alternately of die A and die B, then mission on both
     - 1 / 1
     - 9
     - 0
     - 27
   * - ``settle_latency``
     - trims and codes with 0, 4 and 8 words of analog latency and a settle time of 16 words
     - 3 / 1
     - 16
     - 0
     - 35
   * - ``eye_fraction``
     - eyes moved by quarter steps at ff, codes within one of the model's centre
     - 4 / 1
     - 21
     - 0
     - 37
   * - ``equal_eyes``
     - a linear delay line, the least-delay window kept
     - 1 / 1
     - 7
     - 0
     - 18
   * - ``noisy_edge``
     - 28 mV of noise, code at the centre of one of the widest windows
     - 1 / 1
     - 3
     - 0
     - 17
   * - ``drift_track``
     - clock delay ramped by 400 ps after lock, track moves, a hop, numbered words unchanged
     - 1 / 1
     - 9
     - 0
     - 55
   * - ``bursts``
     - numbered words across track bursts every 2000 cycles, then PRBS7 mission with no errors
     - 2 / 2
     - 7
     - 0
     - 22

The deskew check accepts the centre of any whole window within four codes of the widest. Each soft window edge can land one code either way, so near-equal windows are chosen by noise under the least-delay rule, and a check on the model's preferred window alone failed 8 times in an earlier run of ``normal_tt``. ``bursts`` asks for at least 5,000 numbered words, because 12,000 cycles with bursts carry fewer than 10,000 (8,549 in its first run). Cases of the track loop (``drift_track``, ``bursts``) and of the handshake (``reset_in_step``) shorten the sweep and probe counts through ``SWEEP_WORDS`` and ``PROBE_WORDS``, where the counts are not what the case tests, because every simulated word costs CPU time.

The reset test (``tb_reset.sv``) holds one ``sicfwd_top`` in reset for 200 ns with every clock and word clock running and releases it with no partner. From the fourth ``clk`` edge after the release it reads every register of the map over APB (the 19 registers and the three registers of each of the 16 lanes), and compares the 15 that have a reset value in ``sicfwd_pkg`` with that value. It counts every output bit that is x or z on each of the 300 ``clk`` edges (2.4 us) after the release. A wrong value, or a read with ``pready_o`` low or ``pslverr_o`` high, counts in ``failures``, and the unknown bits are the bench's ``unknown_outputs``. The bench stops with an error when the test prints no count. On the RTL with the reset synchronisers it read all 67 registers with none wrong and found no unknown output, in 1.8 CPU s.
