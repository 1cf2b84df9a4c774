/* Model parameters for the SystemVerilog models, read through DPI from the file of +params=FILE. */

#include <ctype.h>
#include <errno.h>
#include <math.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

/* C linkage when a simulator builds this file as C++ */
#ifdef __cplusplus
extern "C" {
#endif
double model_param(const char *name);
#ifdef __cplusplus
}
#endif

#define NAME_LENGTH 96
#define LINE_LENGTH 512

struct entry {
    char name[NAME_LENGTH];
    double value;
};

static struct entry *entries;
static size_t entry_count;
static int loaded;
static char params_path[LINE_LENGTH];

static void fail(const char *message, const char *detail)
{
    fprintf(stderr, "model_param: %s%s%s\n", message, detail ? ": " : "", detail ? detail : "");
    fflush(stderr);
    exit(2);
}

/* The simulator's own command line, so any simulator that passes plusargs through works. */
static void find_plusarg(void)
{
    FILE *file = fopen("/proc/self/cmdline", "rb");
    char buffer[65536];
    size_t length;
    size_t start = 0;

    if (!file)
        fail("cannot read the command line for +params=FILE", NULL);
    length = fread(buffer, 1, sizeof buffer - 1, file);
    fclose(file);
    buffer[length] = '\0';
    while (start < length) {
        const char *argument = buffer + start;
        if (strncmp(argument, "+params=", 8) == 0) {
            if (strlen(argument + 8) == 0 || strlen(argument + 8) >= sizeof params_path)
                fail("bad +params=FILE", argument);
            strcpy(params_path, argument + 8);
            return;
        }
        start += strlen(argument) + 1;
    }
    fail("no +params=FILE on the command line", NULL);
}

static int valid_name(const char *name)
{
    if (!isalpha((unsigned char)name[0]) && name[0] != '_')
        return 0;
    for (const char *p = name; *p; p++) {
        if (!isalnum((unsigned char)*p) && *p != '_' && *p != '[' && *p != ']')
            return 0;
    }
    return 1;
}

static void load(void)
{
    FILE *file;
    char line[LINE_LENGTH];
    size_t capacity = 0;
    int number = 0;

    find_plusarg();
    file = fopen(params_path, "r");
    if (!file)
        fail("cannot open the parameter file", params_path);
    while (fgets(line, sizeof line, file)) {
        char name[NAME_LENGTH];
        char value_text[LINE_LENGTH];
        char rest[LINE_LENGTH];
        char *hash = strchr(line, '#');
        char *end;
        double value;
        int fields;

        number++;
        if (!strchr(line, '\n') && !feof(file))
            fail("line too long in", params_path);
        if (hash)
            *hash = '\0';
        fields = sscanf(line, "%95s %511s %511s", name, value_text, rest);
        if (fields <= 0)
            continue;
        if (fields != 2 || !valid_name(name)) {
            fprintf(stderr, "model_param: %s line %d is garbled\n", params_path, number);
            exit(2);
        }
        errno = 0;
        value = strtod(value_text, &end);
        if (*end != '\0' || errno != 0 || !isfinite(value)) {
            fprintf(stderr, "model_param: %s line %d: %s is not a number\n", params_path, number, value_text);
            exit(2);
        }
        for (size_t k = 0; k < entry_count; k++) {
            if (strcmp(entries[k].name, name) == 0) {
                fprintf(stderr, "model_param: %s line %d: %s given twice\n", params_path, number, name);
                exit(2);
            }
        }
        if (entry_count == capacity) {
            capacity = capacity ? 2 * capacity : 256;
            entries = (struct entry *)realloc(entries, capacity * sizeof *entries);
            if (!entries)
                fail("out of memory", NULL);
        }
        strcpy(entries[entry_count].name, name);
        entries[entry_count].value = value;
        entry_count++;
    }
    fclose(file);
    if (entry_count == 0)
        fail("no parameter in", params_path);
    loaded = 1;
}

double model_param(const char *name)
{
    if (!loaded)
        load();
    for (size_t k = 0; k < entry_count; k++) {
        if (strcmp(entries[k].name, name) == 0)
            return entries[k].value;
    }
    fprintf(stderr, "model_param: %s has no parameter %s\n", params_path, name);
    fflush(stderr);
    exit(2);
}
