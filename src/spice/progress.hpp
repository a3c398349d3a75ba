#pragma once

#include <chrono>
#include <map>
#include <mutex>
#include <optional>
#include <ostream>
#include <string>
#include <string_view>
#include <vector>

namespace uxtri {

// The line ngspice echoes as a session begins step ordinal (from 1): "uxtri step 12"
std::string step_marker(int ordinal);

// The ordinal of a marker line, surrounding blanks allowed; none for any other line
std::optional<int> parse_step_marker(std::string_view line);

// Cuts ngspice's output, read in chunks of any size, into lines at '\n' or '\r' and picks out the
// markers. ngspice redraws its own progress with carriage returns, so those end a line too.
class StepScanner {
public:
    std::vector<int> feed(std::string_view chunk);
    std::vector<int> finish();

private:
    std::string line_;
};

// m:ss, or h:mm:ss from an hour on
std::string clock_time(double seconds);

// The time left at the pace so far, done and total in steps or in their weights; none before
// the first step has ended
std::optional<double> time_left(double elapsed, double done, double total);

enum class ProgressMode { none, lines, live };

// auto, lines or none; auto is the updating line on a terminal and lines otherwise
ProgressMode progress_mode(const std::string& name, bool terminal);

// Columns of the terminal on standard output, 0 when unknown
int terminal_width();

// The progress of every session of the process and the messages printed around it. In live mode
// one line, redrawn in place, shows every running session; in lines mode each session prints one
// complete line at each tenth of its weight. Each step counts at its weight, its cost against an
// ordinary step, in the tenths and in the time left.
class ProgressBoard {
public:
    using Clock = std::chrono::steady_clock;

    ProgressBoard(std::ostream& out, ProgressMode mode, int width = 0);

    void set_mode(ProgressMode mode, int width = 0);

    // A session of total steps of weight 1 starts; the handle names it to step and close.
    int open(const std::string& name, int total, Clock::time_point now);

    // A session whose step k + 1 weighs weights[k]. A separate ngspice run can go before the
    // session deck: its steps' weights are first_run, its markers go to step until
    // first_run_done, and the deck's own markers count from 1 after that.
    int open(const std::string& name, const std::vector<double>& weights, Clock::time_point now,
             const std::vector<double>& first_run = {});

    // ngspice has begun step ordinal of the run in progress, so the ones before it are done
    void step(int handle, int ordinal, Clock::time_point now);

    // Every step of the first run is done.
    void first_run_done(int handle, Clock::time_point now);

    // A finished session has done every step; one that failed says so elsewhere.
    void close(int handle, bool finished, Clock::time_point now);

    // Text of whole lines, printed above the updating line
    void say(const std::string& text);

private:
    struct Session {
        std::string name;
        int total = 0;
        std::vector<double> reached;    // weight done once step k has ended, k from 0 to total
        int first_run = 0;              // steps of the first run
        int offset = 0;                 // steps before the run in progress
        int begun = 0;
        int done = 0;
        int tenths = 0;
        Clock::time_point start;
        std::optional<double> left;
    };

    void advance(Session& session, int done, Clock::time_point now);
    void print_tenths(Session& session, double elapsed);
    std::string live_text(Clock::time_point now) const;
    void draw(const std::string& text);
    void clear();

    std::mutex mutex_;
    std::ostream& out_;
    ProgressMode mode_;
    int width_;
    int next_ = 0;
    std::map<int, Session> sessions_;
    std::size_t shown_ = 0;
};

}  // namespace uxtri
