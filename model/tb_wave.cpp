// Main of the lane model's waveform testbench, with the readers of its codes and bits files
#include <cctype>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vtb_wave.h"
#include "Vtb_wave__Dpi.h"
#include "verilated.h"

namespace {

[[noreturn]] void fail(const std::string& message)
{
    std::fprintf(stderr, "tb_wave: %s\n", message.c_str());
    std::exit(2);
}

std::string trim(const std::string& text)
{
    size_t first = text.find_first_not_of(" \t\r\n");
    size_t last = text.find_last_not_of(" \t\r\n");
    return first == std::string::npos ? "" : text.substr(first, last - first + 1);
}

// name = value lines, as in tests/cases/lane_codes.txt
std::map<std::string, long> read_codes(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        fail("cannot open codes file " + path);
    std::map<std::string, long> codes;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        number++;
        line = trim(line.substr(0, line.find('#')));
        if (line.empty())
            continue;
        size_t equals = line.find('=');
        std::string name = trim(line.substr(0, equals));
        std::string value = equals == std::string::npos ? "" : trim(line.substr(equals + 1));
        char* end = nullptr;
        long parsed = value.empty() ? 0 : std::strtol(value.c_str(), &end, 0);
        if (name.empty() || value.empty() || *end != '\0')
            fail(path + " line " + std::to_string(number) + " is garbled");
        if (codes.count(name))
            fail(path + " gives " + name + " twice");
        codes[name] = parsed;
    }
    return codes;
}

std::vector<int> bits;

}  // namespace

int wave_code(const char* file, const char* name)
{
    static std::map<std::string, std::map<std::string, long>> cache;
    if (!cache.count(file))
        cache[file] = read_codes(file);
    const auto& codes = cache[file];
    auto found = codes.find(name);
    if (found == codes.end())
        fail(std::string(file) + " has no " + name);
    return static_cast<int>(found->second);
}

int wave_bit_count(const char* file)
{
    std::ifstream stream(file);
    if (!stream)
        fail(std::string("cannot open bits file ") + file);
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        number++;
        line = trim(line);
        if (line.empty() || line[0] == '#')
            continue;
        if (line != "0" && line != "1")
            fail(std::string(file) + " line " + std::to_string(number) + " is not 0 or 1");
        bits.push_back(line == "1");
    }
    if (bits.empty())
        fail(std::string(file) + " holds no bit");
    return static_cast<int>(bits.size());
}

int wave_bit(int index)
{
    if (index < 0 || index >= static_cast<int>(bits.size()))
        fail("bit index out of range");
    return bits[index];
}

int main(int argc, char** argv)
{
    // the slicers' noise is switched off: these runs compare noiseless waveforms
    std::vector<char*> arguments(argv, argv + argc);
    static char quiet[] = "+slicer_noise_rms=0";
    arguments.push_back(quiet);

    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(static_cast<int>(arguments.size()), arguments.data());
    auto top = std::make_unique<Vtb_wave>(context.get());
    top->step_clk = 0;
    top->eval();
    while (!context->gotFinish()) {
        top->step_clk = 1;
        top->eval();
        top->step_clk = 0;
        top->eval();
    }
    top->final();
    return 0;
}
