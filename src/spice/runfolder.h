#pragma once

#include <string>
#include <vector>

namespace amtis {

// one line of results.csv
struct ResultRow {
    std::string point;          // corner name
    std::string figure;         // cell_rise, rise_capacitance, max_capacitance, index_slew, rail, ...
    std::string pin;
    std::string related_pin;
    double slew = 0;            // ns
    double load = 0;            // pF
    double value = 0;           // ns, pF or V
};

std::string format_rows(const std::vector<ResultRow> &rows);
// the fields of one CSV line, an empty last field kept
std::vector<std::string> split_csv(const std::string &line);
// reads results.csv; a missing file, a garbled line or a closing row that does not match fails
std::vector<ResultRow> read_results(const std::string &path);
void write_results(const std::string &path, const std::vector<ResultRow> &rows);

// size and modification time of each file, the stamp of a kit that the deck includes
std::string file_stamps(const std::vector<std::string> &files);

// build/runs/CELL/HASH, keyed by the deck, the ngspice version, the kit files and the code digest
struct RunFolder {
    std::string path;
    std::string hash;

    bool complete() const;                      // results.csv present with a matching closing row
    void prepare() const;                       // empties a stale folder
    std::string fail() const;                   // renames it HASH.failed and returns the new path
};

RunFolder run_folder(const std::string &runs, const std::string &cell, const std::string &deck,
                     const std::string &ngspice, const std::string &stamps, const std::string &code);

void make_dirs(const std::string &path);
std::string read_text(const std::string &path);
void write_text(const std::string &path, const std::string &text);

}  // namespace amtis
